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

// A latch output: transparent while `enable` is at its active level, when
// it follows `data`; its truth table rows hold '-' where it holds
struct LatchSpec {
    std::string output, enable, data;
    bool enable_high = true;
};

// A cell: its inputs (the first is the high bit of a truth table row), its
// outputs with their truth tables, and its extracted netlist
struct CellSpec {
    std::string name;
    std::string peer;                            // kit cell whose index grids are used
    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, std::string>> outputs;  // name and 2^n rows of '0', '1' or '-'
    std::vector<LatchSpec> latches;              // at most one
    std::string netlist;                          // path of the extracted subcircuit
    double area = 0;                              // um2
};

// One arc of an output: the input that moves and the side states of the
// other inputs under which the output follows it with this sense. An
// enable arc is a latch's opening edge, which passes the data pin's level.
struct ArcSense {
    std::string output, input;
    bool positive = true;
    std::vector<int> states;  // truth table rows with the input at 0
    bool enable = false;
};
std::vector<ArcSense> find_arcs(const CellSpec& cell);

// A latch's setup, hold or pulse width, found by bisection on its failure
// to store. `lo` fails and `hi` stores; each step halves the interval until
// it is within the tolerance, and the value is the storing end plus a guard.
struct Bisection {
    std::string constraint;  // setup_falling (whose failing end gives the hold) or min_pulse_width
    bool rising = true;      // the data pin's edge, or the level written
    int enable_slew = 0, data_slew = 0;  // constraint grid points
    double lo = 0, hi = 0;   // ns
};

// Steps that a bisection over [lo, hi] needs to come within `tolerance`
int bisection_steps(double lo, double hi, double tolerance);

// Throws Error naming the cell, the corner, the constraint and the count
// when a bisection needs more steps than `limit`
void check_bisection(const std::string& cell, const std::string& corner, const Bisection& bisection,
                     double tolerance, int limit);

// One screened transient of an arc: its side state, its grid point, and in
// ns the output's rise and fall delay and rise and fall transition
struct Screened {
    int state = 0;
    int point = 0;
    double rise = 0, fall = 0;
    double rise_transition = 0, fall_transition = 0;
};

// The side states to sweep over the whole grid. Each screened state has four
// figures at each point (two delays and two transitions). The state that
// rises furthest above the least figure at some point is kept first; then,
// while some state exceeds every kept state by more than `margin` (ns) in
// some figure at some point, the one that exceeds by the most is kept. Ties
// go to the lower state. Every state must have one finite set of figures at
// every screen point, or Error names it.
std::set<int> keep_states(const std::vector<Screened>& screened, double margin);

// The constraints of a latch from its bisections: setup and hold tables of
// the data pin over `grid`, and the enable's pulse width over `pulse_grid`,
// the longer of the pulses that write either level. Throws Error on an
// entry that no bisection filled or that two fill, and on a point off its grid.
struct LatchConstraints {
    std::vector<Constraint> data;
    PulseWidth pulse;
};
LatchConstraints latch_constraints(const std::string& cell, const LatchSpec& latch, const Table& grid,
                                   const std::vector<double>& pulse_grid, const std::vector<Bisection>& bisections,
                                   const std::vector<double>& values);

// A Liberty function as a sum of the rows where the output is 1
std::string function_of(const std::vector<std::string>& inputs, const std::string& rows);

// How each transient is run. The defaults are the CI method; `make charref`
// runs a reference and the steps between the two with other values.
struct Method {
    // Maximum step: fixed when above 0, else the kit peer's least output
    // transition at the point times the share, and times the arc's own over
    // the kit's where the screen found it faster, held between the bounds
    double fixed_step_ps = 0;
    double step_share = 1.0;
    double least_step_ps = 5;
    double most_step_ps = 100;

    // Truncation error tolerances; with these, ngspice's own step control
    // rather than the maximum step sets the accuracy of slews and energy
    std::string tolerances = "chgtol=1e-17 trtol=1 reltol=1e-4";

    // Windows after each ramp: settle_ns plus factor times the kit peer's
    // largest delay plus transition at the point, and in the sweep also times
    // the arc's own delay plus transition over the kit's at the screen points
    double screen_settle_ns = 0.3;
    double screen_settle_factor = 3.0;
    double settle_ns = 0.1;
    double settle_factor = 2.0;
    bool own_scale = true;

    // Side states
    bool every_state = false;     // sweep every state, with no screen
    double tie_margin_ps = 0.25;

    // Load every output with the point's load, not only the measured one
    bool load_every_output = false;

    // Latch constraints: bisection tolerance and most steps, the guard added
    // on the storing side, and the time that a stored level gets to settle
    // after the last edge
    double bisection_tolerance_ps = 1;
    double bisection_guard_ps = 2;
    int bisection_steps = 16;
    double constraint_settle_ns = 3;
};

// The method of 01e219c: a 5 ps step, the ramp plus 0.3 ns plus three times
// the kit's delay plus transition, and every side state swept
Method first_method();

// The reference of `make charref`: the first method's window and states at a 1 ps step
Method reference_method();

struct Options {
    std::string pdk_root = "/opt/pdk";
    std::string run_root = "build/run";
    int transient_limit = 0;   // per cell and corner, counted before any run
    int job_transients = 0;    // per ngspice process
    int cores = 1;
    Method method;
    std::string spice_options;  // written as one .option line, such as "gmin=1e-15 abstol=1e-15"
    std::ostream* progress = nullptr;
};

// An output must end each edge within 2 % of the supply from its rail,
// because the next edge's delay starts from there
constexpr double kSettledShare = 0.02;
bool settled(double level, double rail, double vdd);

// Throws Error naming the cell, the corner and the count when a job would
// run more transients than `limit`
void check_job(const std::string& cell, const std::string& corner, int transients, int limit);

// Sizes of the jobs that `count` transients are cut into: as few as the
// limit allows, as even as can be, the larger first
std::vector<int> job_sizes(int count, int limit);

// The screen points of a grid: its four corners and its middle, each once
std::vector<std::pair<int, int>> screen_points(int slews, int loads);

struct Counts {
    int transients = 0;
    int operating_points = 0;
    int jobs = 0;
    double seconds = 0;            // wall time
    double ngspice_seconds = 0;    // user and system time of every ngspice process
    double longest_job_seconds = 0;  // ngspice time of the longest job
    std::string longest_job;
    int screened_states = 0;       // side states screened, summed over arcs, cells and corners
    int kept_states = 0;           // of them, swept over the whole grid
    int bisections = 0;            // latch constraints, each counted in `transients` by its steps
    std::map<std::string, double> plan_seconds;  // ngspice time of each cell at each corner, "cell corner"
};

// The side state behind each timing table entry, for the reference report
struct EntrySource {
    std::string cell, corner, output, input, sense, table;
    int slew = 0, load = 0, state = 0;
};

// Characterise every cell at every corner into Liberty cells, one list per
// corner. `kits` holds the kit's library of each corner, for the peers' index
// grids. Every point runs in ngspice on the cell's extracted netlist. Throws
// Error when a cell would need more transients at a corner than the limit,
// and on any failed run, measure or output that does not settle.
// `sources`, when given, gets the side state of every timing entry.
std::vector<std::vector<Cell>> characterise(const std::vector<CellSpec>& cells,
                                            const std::vector<CornerSetup>& corners,
                                            const std::vector<const Group*>& kits, const Options& options,
                                            Counts& counts, std::vector<EntrySource>* sources = nullptr);

// Run one transient of the first arc of `cell` at grid point (slew, load)
// with each of two maximum steps and print its delays and transitions
void compare_steps(const CellSpec& cell, const CornerSetup& corner, const Group& kit, int slew, int load,
                   double first_step_ps, double second_step_ps, const Options& options, std::ostream& out);

}  // namespace tavel::lib
