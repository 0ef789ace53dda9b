// Liberty writing
#pragma once

#include <string>
#include <vector>

#include "char/liberty_reader.h"

namespace tavel::lib {

struct TimingArc {
    std::string related_pin;
    std::string sense;  // positive_unate, negative_unate or non_unate
    Table cell_rise, cell_fall, rise_transition, fall_transition;  // ns
    std::string type = "combinational";  // or rising_edge, falling_edge
};

struct PowerArc {
    std::string related_pin;
    Table rise_power, fall_power;  // pJ for each output edge
};

struct OutputPin {
    std::string name;
    std::string function;
    double max_capacitance = 0;  // pF
    std::vector<TimingArc> timing;
    std::vector<PowerArc> power;
};

// Setup or hold of a data pin against an enable: index_1 is the enable's
// transition, index_2 the data pin's; rise for the data pin rising
struct Constraint {
    std::string related_pin;
    std::string type;  // setup_falling, hold_falling, setup_rising or hold_rising
    Table rise, fall;  // ns
};

// Least pulse width of an enable, by its transition (index_1 only)
struct PulseWidth {
    std::string related_output;
    bool high = true;
    Table width;  // one row of values, index_2 empty
};

struct InputPin {
    std::string name;
    double rise_capacitance = 0;  // pF
    double fall_capacitance = 0;
    bool clock = false;
    std::vector<Constraint> constraints;
    std::vector<PulseWidth> pulse_widths;
};

struct Leakage {
    std::string when;
    double nanowatts = 0;
};

struct Cell {
    std::string name;
    double area = 0;  // um2
    std::string latch_enable, latch_data;  // a latch group ("IQ", "IQ_N") when set
    std::vector<Leakage> leakage;
    std::vector<InputPin> inputs;
    std::vector<OutputPin> outputs;
};

struct Corner {
    std::string name;     // tt or ss
    std::string library;  // tavel_tt
    double voltage = 0;
    double temperature = 0;
    std::string note;     // one comment line on how the tables were made
};

// The whole library text. Throws Error on a table whose values do not fill
// its indices, a non-finite number, or a cell without pins.
std::string write_liberty(const Corner& corner, const std::vector<Cell>& cells);

}  // namespace tavel::lib
