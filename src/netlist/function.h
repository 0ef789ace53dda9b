// A cell's function: its pins and states, read from the user-defined
// primitives (UDPs) of its functional Verilog
#pragma once

#include <string>
#include <vector>

namespace tavel {

// One output. Rows of `table` are over the cell's inputs in the module's
// port order, the first input the high bit of the row number.
//
// A combinational output (a primitive without `reg`) has one '0' or '1' per
// row. A latch output (a level-sensitive primitive with `reg`) has the
// level it takes in each row where it is transparent, and '-' in each row
// where it holds; its enable is one input, active at `enable_high`, and
// while enabled the output follows one input, `data`.
struct OutputFunction {
    std::string name;
    bool latch = false;
    std::string table;
    std::string enable;
    bool enable_high = true;
    std::string data;
};

struct CellFunction {
    std::string cell;
    std::vector<std::string> inputs;  // in the module's port order
    std::vector<OutputFunction> outputs;  // in the module's port order
};

// Read the module `cell` of a functional Verilog file and the primitives
// that it instantiates. A module input that an output's primitive does not
// read leaves that output's table unchanged across its two levels. Each output is driven by one primitive instance,
// whose ports are the module's own pins. Table entries may be 0, 1 or ?
// (either level; b too), and a sequential table's next state may be '-'.
// Throws Error naming the file and line on a missing module or primitive,
// an unreadable or edge-sensitive row, a row that is missing or given twice
// with other outputs, a sequential table that does not make a latch of one
// enable and one data pin, and a pin that is not a module port.
CellFunction read_cell_function(const std::string& path, const std::string& cell);
CellFunction parse_cell_function(const std::string& text, const std::string& cell, const std::string& file_name);

// Row number of the given input levels. Every input must be given once;
// a pin that is not an input, or an input left out, throws Error.
int row_of(const CellFunction& function, const std::vector<std::pair<std::string, bool>>& levels);

}  // namespace tavel
