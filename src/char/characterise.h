// Cell characterisation with ngspice
#pragma once

#include <map>
#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "char/liberty.h"
#include "char/liberty_reader.h"
#include "sim/ngspice.h"

namespace tavel::lib {

// A corner of the locked sign-off limits
struct CornerSetup {
    std::string name;
    std::string process;  // tt, ss, ...
    double vdd = 0;
    double temp = 0;
    std::string res = "nom";  // nom, high or low
    std::string cap = "nom";
};

// Read every [[corner]] of a sign-off limits file
std::vector<CornerSetup> read_corners(const std::string& path);

// The model lines of a corner from the kit's combined library
std::string model_header(const CornerSetup& corner, const std::string& pdk_root);

// A combinational cell: its inputs (the first is the high bit of a truth
// table row), its outputs with their truth tables, and its extracted netlist
struct CellSpec {
    std::string name;
    std::string peer;                            // kit cell whose index grids are used
    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, std::string>> outputs;  // name and 2^n rows of '0'/'1'
    std::string netlist;                          // path of the extracted subcircuit
    double area = 0;                              // um2
};

// One arc of an output: the input that moves and the side states of the
// other inputs under which the output follows it with this sense
struct ArcSense {
    std::string output, input;
    bool positive = true;
    std::vector<int> states;  // truth table rows with the input at 0
};
std::vector<ArcSense> find_arcs(const CellSpec& cell);

// One screened transient of an arc: its side state, its grid point and its
// delays for the output's rise and fall
struct Screened {
    int state = 0;
    int point = 0;
    double rise = 0, fall = 0;
};

// The side states to sweep: at each point, for each edge, the slowest state
// and every state within `near` (a share) of it
std::set<int> slowest_states(const std::vector<Screened>& screened, double near);

// A Liberty function as a sum of the rows where the output is 1
std::string function_of(const std::vector<std::string>& inputs, const std::string& rows);

struct Options {
    std::string pdk_root = "/opt/pdk";
    std::string run_root = "build/run";
    int transient_limit = 0;   // per cell and corner, counted before any run
    int cores = 1;
    double max_step_ps = 5;
    std::ostream* progress = nullptr;
};

struct Counts {
    int transients = 0;
    int operating_points = 0;
    int sessions = 0;
    double seconds = 0;
};

// Characterise every cell at every corner into Liberty cells, one list per
// corner. `kits` holds the kit's library of each corner, for the peers' index
// grids. Every point runs in ngspice on the cell's extracted netlist. Throws
// Error when a cell would need more transients at a corner than the limit,
// and on any failed run, measure or output that does not settle.
std::vector<std::vector<Cell>> characterise(const std::vector<CellSpec>& cells,
                                            const std::vector<CornerSetup>& corners,
                                            const std::vector<const Group*>& kits, const Options& options,
                                            Counts& counts);

// Run one transient of the first arc of `cell` at grid point (slew, load)
// with each of two maximum steps and print its delays and transitions
void compare_steps(const CellSpec& cell, const CornerSetup& corner, const Group& kit, int slew, int load,
                   double first_step_ps, double second_step_ps, const Options& options, std::ostream& out);

}  // namespace tavel::lib
