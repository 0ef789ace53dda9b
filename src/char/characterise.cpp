// Cell characterisation with ngspice
#include "char/characterise.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "core/error.h"

namespace tavel::lib {

namespace {

// Bench timing. The input ramp is the table's 20-80 % slew stretched to the
// full swing. Each edge then gets three times the kit peer's delay plus
// transition at that point to settle, because the 5 ps step makes every
// simulated nanosecond cost 200 steps; an output that has not settled by the
// end of its edge fails the run.
constexpr double kStartNs = 0.1;
constexpr double kSettleNs = 0.3;
constexpr double kSettleFactor = 3.0;

constexpr double kSettledShare = 0.1;  // an output must end within 10 % of its rail
constexpr double kNearSlowest = 0.02;  // side states this close to the slowest are swept too

std::string format(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.6e", value);
    return text;
}

std::string lower(std::string text) {
    for (char& c : text) c = (char)std::tolower((unsigned char)c);
    return text;
}

// Read the port order of the netlist's subcircuit
std::vector<std::string> subckt_ports(const std::string& path, const std::string& cell) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open the extracted netlist of " + cell);
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (lower(keyword) != ".subckt" || name != cell) continue;
        std::vector<std::string> ports;
        for (std::string port; words >> port;) ports.push_back(port);
        return ports;
    }
    throw Error(path + ": no .subckt " + cell);
}

// One transient: which input moves, the levels of the others, the grid point
struct Transient {
    int arc = -1;    // index into the cell's arcs, or -1 for a capacitance run
    int state = 0;   // truth table row with the moving input at 0
    int input = 0;   // the moving input
    int slew = 0, load = 0;
    double slew_ns = 0, load_pf = 0;
    std::string output;
    bool positive = true;
    double settle_ns = 0;  // time after the ramp before the next edge
};

struct Edge {
    double delay = 0, transition = 0, energy = 0;
};

// What a transient gives: the output's rise and its fall, or the pin's charge
struct Outcome {
    Edge rise, fall;
    double charge_rise = 0, charge_fall = 0;  // coulombs into the input pin
};

class Session {
public:
    Session(const CellSpec& cell, const CornerSetup& corner, const Options& options)
        : cell_(cell), corner_(corner), options_(options) {
        ports_ = subckt_ports(cell.netlist, cell.name);
        for (const auto& input : cell.inputs)
            if (std::find(ports_.begin(), ports_.end(), input) == ports_.end())
                throw Error(cell.name + ": input " + input + " is not a port of " + cell.netlist);
        for (const auto& [output, rows] : cell.outputs)
            if (std::find(ports_.begin(), ports_.end(), output) == ports_.end())
                throw Error(cell.name + ": output " + output + " is not a port of " + cell.netlist);
    }

    // Start a deck: models, the cell, its supplies, sources and loads. The
    // sources and loads are altered before each run, which keeps the models
    // parsed once; alterparam with reset parsed them again at every point.
    void begin(const std::string& what) {
        deck_.str("");
        measures_.clear();
        count_ = 0;
        operating_points_ = 0;
        deck_ << "* " << cell_.name << " " << what << " at " << corner_.name << "\n";
        deck_ << model_header(corner_, options_.pdk_root);
        deck_ << ".temp " << format(corner_.temp) << "\n";
        deck_ << ".include \"" << cell_.netlist << "\"\n";
        deck_ << "xdut";
        for (const auto& port : ports_) deck_ << " n_" << lower(port);
        deck_ << " " << cell_.name << "\n";
        for (const auto& port : ports_) {
            if (port == "VPWR" || port == "VPB")
                deck_ << "v_" << lower(port) << " n_" << lower(port) << " 0 " << format(corner_.vdd) << "\n";
            else if (port == "VGND" || port == "VNB")
                deck_ << "v_" << lower(port) << " n_" << lower(port) << " 0 0\n";
        }
        for (size_t i = 0; i < cell_.inputs.size(); ++i)
            deck_ << "v_in" << i << " n_" << lower(cell_.inputs[i]) << " 0 pwl(0 0 1e-9 0)\n";
        for (size_t o = 0; o < cell_.outputs.size(); ++o)
            deck_ << "c_out" << o << " n_" << lower(cell_.outputs[o].first) << " 0 1e-18\n";
        deck_ << ".control\nset num_threads=1\n";
    }

    // Leakage of one input state, from an operating point
    std::string leakage(int row) {
        std::string name = "q" + std::to_string(operating_points_++) + "_leak";
        set_levels(row, -1, 1.0, 2.0);
        deck_ << "op\nlet " << name << " = -(i(v_vpwr) + i(v_vpb))\nprint " << name << "\ndestroy all\n";
        measures_.push_back(name);
        return name;
    }

    // One transient; returns the prefix of its measures
    std::string transient(const Transient& run) {
        const double vdd = corner_.vdd;
        const std::string prefix = "k" + std::to_string(count_++) + "_";
        double ramp = run.slew_ns / 0.6;
        double window = ramp + run.settle_ns;
        double t2 = kStartNs + window, stop = t2 + window;
        set_levels(run.state, run.input, ramp, t2);

        // Load the measured output alone; a capacitor of 0 is not allowed
        for (size_t o = 0; o < cell_.outputs.size(); ++o)
            deck_ << "alter c_out" << o << " c = "
                  << format(cell_.outputs[o].first == run.output ? run.load_pf * 1e-12 : 1e-18) << "\n";
        deck_ << "tran 1e-12 " << format(stop * 1e-9) << " 0 " << format(options_.max_step_ps * 1e-12) << "\n";

        std::string in = "v(n_" + lower(cell_.inputs[run.input]) + ")";
        auto meas = [&](const std::string& name, const std::string& body) {
            deck_ << "meas tran " << prefix << name << " " << body << "\n";
            measures_.push_back(prefix + name);
        };
        const std::string half = format(vdd / 2), low = format(0.2 * vdd), high = format(0.8 * vdd);
        const std::string first = "FROM=" + format(kStartNs * 1e-9) + " TO=" + format(t2 * 1e-9);
        // End a picosecond short of the stop, which ngspice may not reach exactly
        double end = stop - 0.001;
        const std::string second = "FROM=" + format(t2 * 1e-9) + " TO=" + format(end * 1e-9);
        if (run.arc < 0) {
            // Charge into the pin on each edge
            std::string current = "i(v_in" + std::to_string(run.input) + ")";
            meas("qr", "INTEG " + current + " " + first);
            meas("qf", "INTEG " + current + " " + second);
        } else {
            std::string out = "v(n_" + lower(run.output) + ")";
            const char* up = run.positive ? "RISE=1" : "FALL=1";
            const char* down = run.positive ? "FALL=1" : "RISE=1";
            meas("d1", "TRIG " + in + " VAL=" + half + " RISE=1 TARG " + out + " VAL=" + half + " " + up);
            meas("d2", "TRIG " + in + " VAL=" + half + " FALL=1 TARG " + out + " VAL=" + half + " " + down);
            meas("tr", "TRIG " + out + " VAL=" + low + " RISE=1 TARG " + out + " VAL=" + high + " RISE=1");
            meas("tf", "TRIG " + out + " VAL=" + high + " FALL=1 TARG " + out + " VAL=" + low + " FALL=1");
            meas("e1", "FIND " + out + " AT=" + format(t2 * 1e-9));
            meas("e2", "FIND " + out + " AT=" + format(end * 1e-9));
            meas("q1", "INTEG i(v_vpwr) " + first);
            meas("q2", "INTEG i(v_vpwr) " + second);
        }
        deck_ << "destroy all\n";
        return prefix;
    }

    sim::Run finish(const std::string& name) {
        deck_ << "quit\n.endc\n.end\n";
        return {name, deck_.str(), measures_};
    }

    int transients() const { return count_; }
    int operating_points() const { return operating_points_; }

    // Read a transient's figures from a finished run
    Outcome outcome(const Transient& run, const std::string& prefix, const sim::Result& result) const {
        auto value = [&](const std::string& name) {
            auto found = result.values.find(prefix + name);
            if (found == result.values.end()) throw Error(cell_.name + ": measure " + prefix + name + " missing");
            return found->second;
        };
        Outcome outcome;
        const double vdd = corner_.vdd;
        if (run.arc < 0) {
            outcome.charge_rise = -value("qr");
            outcome.charge_fall = value("qf");
            return outcome;
        }

        // Hold the output to its rail at the end of each edge
        double end_first = value("e1"), end_second = value("e2");
        double want_first = run.positive ? vdd : 0, want_second = run.positive ? 0 : vdd;
        if (std::fabs(end_first - want_first) > kSettledShare * vdd ||
            std::fabs(end_second - want_second) > kSettledShare * vdd)
            throw Error(cell_.name + ": " + run.output + " did not settle for " + cell_.inputs[run.input] + " at " +
                        corner_.name + ", slew " + format(run.slew_ns) + " ns, load " + format(run.load_pf) +
                        " pF (ended at " + format(end_first) + " and " + format(end_second) + " V)");

        // Energy from VPWR over each edge; the rising edge less the load's CV2
        double load = run.load_pf * 1e-12;
        double energy_first = -value("q1") * vdd, energy_second = -value("q2") * vdd;
        Edge& first = run.positive ? outcome.rise : outcome.fall;
        Edge& second = run.positive ? outcome.fall : outcome.rise;
        first.delay = value("d1") * 1e9;
        second.delay = value("d2") * 1e9;
        first.energy = energy_first;
        second.energy = energy_second;
        outcome.rise.energy -= load * vdd * vdd;
        outcome.rise.transition = value("tr") * 1e9;
        outcome.fall.transition = value("tf") * 1e9;
        outcome.rise.energy *= 1e12;
        outcome.fall.energy *= 1e12;
        return outcome;
    }

private:
    // Set every input's waveform; the moving input goes from 0 to vdd at
    // kStartNs and back at t2, each ramp taking `ramp` ns
    void set_levels(int row, int moving, double ramp, double t2) {
        int count = (int)cell_.inputs.size();
        for (int i = 0; i < count; ++i) {
            bool high = (row >> (count - 1 - i)) & 1;
            double level = high ? corner_.vdd : 0;
            double start = kStartNs * 1e-9, rise = (kStartNs + ramp) * 1e-9, back = t2 * 1e-9;
            double fall = (t2 + ramp) * 1e-9;
            deck_ << "alter @v_in" << i << "[pwl] = [ ";
            if (i == moving)
                deck_ << "0 0 " << format(start) << " 0 " << format(rise) << " " << format(corner_.vdd) << " "
                      << format(back) << " " << format(corner_.vdd) << " " << format(fall) << " 0";
            else
                deck_ << "0 " << format(level) << " " << format(fall) << " " << format(level);
            deck_ << " ]\n";
        }
    }

    const CellSpec& cell_;
    const CornerSetup& corner_;
    const Options& options_;
    std::vector<std::string> ports_;
    std::ostringstream deck_;
    std::vector<std::string> measures_;
    int count_ = 0;
    int operating_points_ = 0;
};

// Settling time at each grid point: kSettleNs plus kSettleFactor times the
// kit peer's largest delay plus transition of that output
Table settle_table(const Group& kit, const std::string& cell, const std::string& pin) {
    Table settle = kit_grid(kit, cell, pin);
    for (auto& row : settle.values) std::fill(row.begin(), row.end(), 0.0);
    const Group* pin_group = kit.child("cell", cell)->child("pin", pin);
    for (const Group* timing : pin_group->children("timing"))
        for (auto [delay_type, slew_type] : {std::pair<const char*, const char*>{"cell_rise", "rise_transition"},
                                             {"cell_fall", "fall_transition"}}) {
            std::vector<const Group*> delays = timing->children(delay_type), slews = timing->children(slew_type);
            if (delays.empty() || slews.empty()) continue;
            Table delay = read_table(*delays.front()), slew = read_table(*slews.front());
            if (delay.index_1 != settle.index_1 || delay.index_2 != settle.index_2 ||
                slew.index_1 != settle.index_1 || slew.index_2 != settle.index_2)
                throw Error(cell + " pin " + pin + ": a kit table has other indices than the first cell_rise");
            for (size_t i = 0; i < settle.index_1.size(); ++i)
                for (size_t j = 0; j < settle.index_2.size(); ++j)
                    settle.values[i][j] = std::max(settle.values[i][j], delay.values[i][j] + slew.values[i][j]);
        }
    for (auto& row : settle.values)
        for (double& value : row) value = kSettleNs + kSettleFactor * value;
    return settle;
}

// The three screening points: the corners and the middle of the grid
std::vector<std::pair<int, int>> screen_points(const Table& grid) {
    int last_slew = (int)grid.index_1.size() - 1, last_load = (int)grid.index_2.size() - 1;
    return {{0, 0}, {last_slew / 2, last_load / 2}, {last_slew, last_load}};
}

// Mark entries that no transient has filled yet
constexpr double kUnfilled = -1e300;

Table empty_like(const Table& grid) {
    Table table = grid;
    table.values.assign(grid.index_1.size(), std::vector<double>(grid.index_2.size(), kUnfilled));
    return table;
}

void take_larger(Table& table, int slew, int load, double value) {
    double& entry = table.values[slew][load];
    entry = std::max(entry, value);
}

}  // namespace

std::vector<CornerSetup> read_corners(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw Error(path + ": " + std::string(error.description()));
    }
    const toml::array* list = root["corner"].as_array();
    if (!list || list->empty()) throw Error(path + ": no [[corner]]");
    std::vector<CornerSetup> corners;
    for (const auto& node : *list) {
        const toml::table* table = node.as_table();
        if (!table) throw Error(path + ": a [[corner]] is not a table");
        CornerSetup corner;
        auto text = [&](const char* key, bool required) -> std::string {
            auto value = (*table)[key].value<std::string>();
            if (!value && required) throw Error(path + ": a [[corner]] has no " + key);
            return value.value_or("");
        };
        auto number = [&](const char* key) {
            auto value = (*table)[key].value<double>();
            if (!value || !std::isfinite(*value)) throw Error(path + ": [[corner]] " + corner.name + " has no " + key);
            return *value;
        };
        corner.name = text("name", true);
        corner.process = text("process", true);
        corner.vdd = number("vdd");
        corner.temp = number("temp");
        corner.res = text("res", false);
        corner.cap = text("cap", false);
        if (corner.res.empty()) corner.res = "nom";
        if (corner.cap.empty()) corner.cap = "nom";
        if (corner.vdd <= 0) throw Error(path + ": [[corner]] " + corner.name + " has vdd " + format(corner.vdd));
        static const std::set<std::string> processes{"tt", "ss", "ff", "sf", "fs"}, levels{"nom", "high", "low"};
        if (!processes.count(corner.process) || !levels.count(corner.res) || !levels.count(corner.cap))
            throw Error(path + ": [[corner]] " + corner.name + " has an unknown process, res or cap");
        corners.push_back(corner);
    }
    return corners;
}

std::string model_header(const CornerSetup& corner, const std::string& pdk_root) {
    const std::string base = pdk_root + "/sky130A/libs.tech/combined/";
    auto rescap = [](const std::string& level) { return level == "nom" ? std::string("typical") : level; };
    std::ostringstream out;
    out << ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
           ".param process_mc_factor=1\n.param mismatch_factor=1\n";
    out << ".include " << base << "continuous/parameters_fet_" << corner.process << ".spice\n";
    out << ".include " << base << "continuous/parameters_res_" << corner.res << ".spice\n";
    out << ".include " << base << "continuous/parameters_cap_" << corner.cap << ".spice\n";
    for (const char* file : {"models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                             "models_capacitors"})
        out << ".include " << base << "continuous/" << file << ".spice\n";
    out << ".include " << base << "corners/" << corner.process << ".spice\n";
    out << ".include " << base << "corners/" << corner.process << "/specialized_cells.spice\n";
    std::string pair = "res_" + rescap(corner.res) + "__cap_" + rescap(corner.cap);
    out << ".include " << base << "rescap/" << pair << ".spice\n";
    out << ".include " << base << "rescap/" << pair << "__lin.spice\n";
    return out.str();
}

std::vector<ArcSense> find_arcs(const CellSpec& cell) {
    int count = (int)cell.inputs.size();
    int rows = 1 << count;
    std::vector<ArcSense> arcs;
    for (const auto& [output, table] : cell.outputs) {
        if ((int)table.size() != rows) throw Error(cell.name + ": " + output + " has " + std::to_string(table.size()) +
                                                   " truth table rows, not " + std::to_string(rows));
        for (int i = 0; i < count; ++i) {
            int bit = 1 << (count - 1 - i);
            ArcSense rising{output, cell.inputs[i], true, {}}, falling{output, cell.inputs[i], false, {}};
            for (int row = 0; row < rows; ++row) {
                if (row & bit) continue;
                char low = table[row], high = table[row | bit];
                if ((low != '0' && low != '1') || (high != '0' && high != '1'))
                    throw Error(cell.name + ": " + output + " row " + std::to_string(row) + " is not 0 or 1");
                if (low == '0' && high == '1') rising.states.push_back(row);
                if (low == '1' && high == '0') falling.states.push_back(row);
            }
            if (!rising.states.empty()) arcs.push_back(rising);
            if (!falling.states.empty()) arcs.push_back(falling);
        }
    }
    return arcs;
}

std::set<int> slowest_states(const std::vector<Screened>& screened, double near) {
    std::map<int, std::pair<double, double>> slowest;  // per point: rise and fall
    for (const Screened& item : screened) {
        if (!std::isfinite(item.rise) || !std::isfinite(item.fall))
            throw Error("a screened delay of side state " + std::to_string(item.state) + " is not finite");
        auto found = slowest.find(item.point);
        if (found == slowest.end()) {
            slowest[item.point] = {item.rise, item.fall};
            continue;
        }
        found->second.first = std::max(found->second.first, item.rise);
        found->second.second = std::max(found->second.second, item.fall);
    }

    // Measure nearness from the slowest's size, so that a negative delay works too
    std::set<int> chosen;
    for (const Screened& item : screened) {
        const auto& [rise, fall] = slowest[item.point];
        if (item.rise >= rise - near * std::fabs(rise) || item.fall >= fall - near * std::fabs(fall))
            chosen.insert(item.state);
    }
    return chosen;
}

std::string function_of(const std::vector<std::string>& inputs, const std::string& rows) {
    int count = (int)inputs.size();
    std::string text;
    for (int row = 0; row < (int)rows.size(); ++row) {
        if (rows[row] != '1') continue;
        std::string term;
        for (int i = 0; i < count; ++i) {
            bool high = (row >> (count - 1 - i)) & 1;
            term += (i ? "&" : "") + std::string(high ? "" : "!") + inputs[i];
        }
        text += (text.empty() ? "(" : " | (") + term + ")";
    }
    if (text.empty()) throw Error("an output that is never 1 has no function to write");
    return text;
}

std::vector<std::vector<Cell>> characterise(const std::vector<CellSpec>& cells,
                                            const std::vector<CornerSetup>& corners,
                                            const std::vector<const Group*>& kits, const Options& options,
                                            Counts& counts) {
    if (kits.size() != corners.size()) throw Error("characterise: a kit library is needed for every corner");
    if (options.transient_limit < 1) throw Error("characterise: no transient limit given");
    auto start = std::chrono::steady_clock::now();
    auto say = [&](const std::string& line) {
        if (options.progress) *options.progress << "char: " << line << std::endl;
    };

    // Lay out the jobs: every cell at every corner
    struct Job {
        const CellSpec* cell = nullptr;
        int corner = 0;
        std::vector<ArcSense> arcs;
        std::map<std::string, Table> grids;  // per output
        std::map<std::string, Table> settle;
        std::vector<Transient> screen, sweep, caps;
        std::vector<std::string> screen_prefix, sweep_prefix, cap_prefix, leak_names;
        std::vector<Outcome> screen_outcome, sweep_outcome;
        sim::Result first;
    };
    std::vector<Job> jobs;
    for (const CellSpec& cell : cells)
        for (size_t c = 0; c < corners.size(); ++c) {
            Job job;
            job.cell = &cell;
            job.corner = (int)c;
            job.arcs = find_arcs(cell);
            for (const auto& [output, rows] : cell.outputs) {
                job.grids[output] = kit_grid(*kits[c], cell.peer, output);
                job.settle[output] = settle_table(*kits[c], cell.peer, output);
            }
            jobs.push_back(std::move(job));
        }

    // Screen side states at three points, with leakage and pin charge in the same session
    std::vector<sim::Run> runs;
    std::vector<Session> sessions;
    sessions.reserve(jobs.size());
    for (Job& job : jobs) {
        const CornerSetup& corner = corners[job.corner];
        sessions.emplace_back(*job.cell, corner, options);
        Session& session = sessions.back();
        session.begin("screen");
        int rows = 1 << job.cell->inputs.size();
        for (int row = 0; row < rows; ++row) job.leak_names.push_back(session.leakage(row));
        for (int i = 0; i < (int)job.cell->inputs.size(); ++i) {
            const Table& grid = job.grids.begin()->second;
            Transient cap{-1, 0, i, 0, 0, grid.index_1[0], grid.index_2[0], job.grids.begin()->first, true,
                          job.settle.begin()->second.values[0][0]};
            job.caps.push_back(cap);
            job.cap_prefix.push_back(session.transient(cap));
        }
        for (int a = 0; a < (int)job.arcs.size(); ++a) {
            const ArcSense& arc = job.arcs[a];
            if (arc.states.size() < 2) continue;
            const Table& grid = job.grids[arc.output];
            int input = (int)(std::find(job.cell->inputs.begin(), job.cell->inputs.end(), arc.input) -
                              job.cell->inputs.begin());
            for (int state : arc.states)
                for (auto [slew, load] : screen_points(grid)) {
                    Transient run{a, state, input, slew, load, grid.index_1[slew], grid.index_2[load], arc.output,
                                  arc.positive, job.settle[arc.output].values[slew][load]};
                    job.screen.push_back(run);
                    job.screen_prefix.push_back(session.transient(run));
                }
        }
        if (session.transients() > options.transient_limit)
            throw Error(job.cell->name + " at " + corner.name + " needs " + std::to_string(session.transients()) +
                        " transients to screen, above the limit of " + std::to_string(options.transient_limit));
        counts.transients += session.transients();
        counts.operating_points += session.operating_points();
        runs.push_back(session.finish(job.cell->name + "_" + corner.name + "_screen"));
        say(job.cell->name + " at " + corner.name + ": " + std::to_string(session.transients()) +
            " transients and " + std::to_string(session.operating_points()) + " operating points to screen");
    }
    int workers = std::max(1, std::min(options.cores, (int)runs.size()));
    std::vector<sim::Result> screened = sim::run_all(runs, options.run_root + "/screen", workers, options.progress);
    counts.sessions += (int)runs.size();
    long peak = 1;
    for (const auto& result : screened) peak = std::max(peak, result.peak_kb);

    // Pick the slowest side states, and any within 2 %, for the full grid
    runs.clear();
    for (size_t j = 0; j < jobs.size(); ++j) {
        Job& job = jobs[j];
        const CornerSetup& corner = corners[job.corner];
        job.first = screened[j];
        Session& session = sessions[j];
        for (size_t k = 0; k < job.screen.size(); ++k)
            job.screen_outcome.push_back(session.outcome(job.screen[k], job.screen_prefix[k], job.first));

        session.begin("sweep");
        for (int a = 0; a < (int)job.arcs.size(); ++a) {
            const ArcSense& arc = job.arcs[a];
            const Table& grid = job.grids[arc.output];
            std::vector<Screened> screened_arc;
            for (size_t k = 0; k < job.screen.size(); ++k)
                if (job.screen[k].arc == a)
                    screened_arc.push_back({job.screen[k].state,
                                            job.screen[k].slew * (int)grid.index_2.size() + job.screen[k].load,
                                            job.screen_outcome[k].rise.delay, job.screen_outcome[k].fall.delay});
            std::set<int> chosen = slowest_states(screened_arc, kNearSlowest);
            if (arc.states.size() == 1) chosen.insert(arc.states[0]);
            int input = (int)(std::find(job.cell->inputs.begin(), job.cell->inputs.end(), arc.input) -
                              job.cell->inputs.begin());
            for (int state : chosen)
                for (int slew = 0; slew < (int)grid.index_1.size(); ++slew)
                    for (int load = 0; load < (int)grid.index_2.size(); ++load) {
                        Transient run{a, state, input, slew, load, grid.index_1[slew], grid.index_2[load],
                                      arc.output, arc.positive, job.settle[arc.output].values[slew][load]};
                        job.sweep.push_back(run);
                        job.sweep_prefix.push_back(session.transient(run));
                    }
        }
        int total = (int)(job.screen.size() + job.caps.size()) + session.transients();
        if (total > options.transient_limit)
            throw Error(job.cell->name + " at " + corner.name + " needs " + std::to_string(total) +
                        " transients, above the limit of " + std::to_string(options.transient_limit));
        counts.transients += session.transients();
        runs.push_back(session.finish(job.cell->name + "_" + corner.name + "_sweep"));
        say(job.cell->name + " at " + corner.name + ": " + std::to_string(session.transients()) +
            " transients to sweep, " + std::to_string(total) + " in all against the limit of " +
            std::to_string(options.transient_limit));
    }
    long available = sim::available_memory_kb();
    workers = std::min((int)runs.size(), sim::job_count(options.cores, peak, available));
    say("sweeping on " + std::to_string(workers) + " workers (" + std::to_string(peak / 1024) +
        " MB measured peak per session)");

    // Start the longest sessions first: most transients, then the lowest supply
    std::vector<size_t> order(runs.size());
    for (size_t j = 0; j < order.size(); ++j) order[j] = j;
    std::stable_sort(order.begin(), order.end(), [&](size_t x, size_t y) {
        if (jobs[x].sweep.size() != jobs[y].sweep.size()) return jobs[x].sweep.size() > jobs[y].sweep.size();
        return corners[jobs[x].corner].vdd < corners[jobs[y].corner].vdd;
    });
    std::vector<sim::Run> ordered;
    for (size_t j : order) ordered.push_back(runs[j]);
    std::vector<sim::Result> finished = sim::run_all(ordered, options.run_root + "/sweep", workers, options.progress);
    std::vector<sim::Result> swept(runs.size());
    for (size_t k = 0; k < order.size(); ++k) swept[order[k]] = finished[k];
    counts.sessions += (int)runs.size();

    // Fill the tables with the largest figure over the swept states
    std::vector<std::vector<Cell>> result(corners.size());
    for (size_t j = 0; j < jobs.size(); ++j) {
        Job& job = jobs[j];
        const CornerSetup& corner = corners[job.corner];
        Session& session = sessions[j];
        const CellSpec& spec = *job.cell;
        Cell cell;
        cell.name = spec.name;
        cell.area = spec.area;

        // Leakage per state
        int count = (int)spec.inputs.size();
        for (int row = 0; row < (1 << count); ++row) {
            auto found = job.first.values.find(job.leak_names[row]);
            if (found == job.first.values.end()) throw Error(spec.name + ": leakage of row " + std::to_string(row) + " missing");
            std::string when;
            for (int i = 0; i < count; ++i)
                when += (i ? "&" : "") + std::string(((row >> (count - 1 - i)) & 1) ? "" : "!") + spec.inputs[i];
            cell.leakage.push_back({when, found->second * corner.vdd * 1e9});
        }

        // Pin capacitance as charge over swing
        for (size_t i = 0; i < job.caps.size(); ++i) {
            Outcome pin = session.outcome(job.caps[i], job.cap_prefix[i], job.first);
            cell.inputs.push_back({spec.inputs[i], pin.charge_rise / corner.vdd * 1e12,
                                   pin.charge_fall / corner.vdd * 1e12});
        }

        for (size_t k = 0; k < job.sweep.size(); ++k)
            job.sweep_outcome.push_back(session.outcome(job.sweep[k], job.sweep_prefix[k], swept[j]));
        for (const auto& [output, rows] : spec.outputs) {
            OutputPin pin;
            pin.name = output;
            pin.function = function_of(spec.inputs, rows);
            const Table& grid = job.grids[output];
            pin.max_capacitance = grid.index_2.back();
            std::map<std::string, PowerArc> power;
            for (int a = 0; a < (int)job.arcs.size(); ++a) {
                const ArcSense& arc = job.arcs[a];
                if (arc.output != output) continue;
                TimingArc timing{arc.input, arc.positive ? "positive_unate" : "negative_unate", empty_like(grid),
                                 empty_like(grid), empty_like(grid), empty_like(grid)};
                if (!power.count(arc.input)) power[arc.input] = {arc.input, empty_like(grid), empty_like(grid)};
                PowerArc& energy = power[arc.input];
                for (size_t k = 0; k < job.sweep.size(); ++k) {
                    const Transient& run = job.sweep[k];
                    if (run.arc != a) continue;
                    const Outcome& got = job.sweep_outcome[k];
                    take_larger(timing.cell_rise, run.slew, run.load, got.rise.delay);
                    take_larger(timing.cell_fall, run.slew, run.load, got.fall.delay);
                    take_larger(timing.rise_transition, run.slew, run.load, got.rise.transition);
                    take_larger(timing.fall_transition, run.slew, run.load, got.fall.transition);
                    take_larger(energy.rise_power, run.slew, run.load, got.rise.energy);
                    take_larger(energy.fall_power, run.slew, run.load, got.fall.energy);
                }
                for (const Table* table :
                     {&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition})
                    for (const auto& row : table->values)
                        for (double value : row)
                            if (value == kUnfilled)
                                throw Error(spec.name + ": a table of " + arc.input + " to " + output +
                                            " has an entry no transient filled");
                pin.timing.push_back(std::move(timing));
            }
            for (const std::string& input : spec.inputs)
                if (power.count(input)) pin.power.push_back(power[input]);
            cell.outputs.push_back(std::move(pin));
        }
        result[job.corner].push_back(std::move(cell));
    }
    counts.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return result;
}

void compare_steps(const CellSpec& cell, const CornerSetup& corner, const Group& kit, int slew, int load,
                   double first_step_ps, double second_step_ps, const Options& options, std::ostream& out) {
    std::vector<ArcSense> arcs = find_arcs(cell);
    if (arcs.empty()) throw Error(cell.name + ": no arc to compare");
    const ArcSense& arc = arcs.front();
    Table grid = kit_grid(kit, cell.peer, arc.output);
    if (slew < 0 || load < 0 || slew >= (int)grid.index_1.size() || load >= (int)grid.index_2.size())
        throw Error(cell.name + ": grid point " + std::to_string(slew) + ", " + std::to_string(load) + " is outside");
    int input = (int)(std::find(cell.inputs.begin(), cell.inputs.end(), arc.input) - cell.inputs.begin());
    Transient run{0, arc.states.front(), input, slew, load, grid.index_1[slew], grid.index_2[load], arc.output,
                  arc.positive, settle_table(kit, cell.peer, arc.output).values[slew][load]};

    // Run the same transient at both steps
    std::vector<Outcome> outcomes;
    for (double step : {first_step_ps, second_step_ps}) {
        Options stepped = options;
        stepped.max_step_ps = step;
        Session session(cell, corner, stepped);
        session.begin("step check");
        std::string prefix = session.transient(run);
        std::string name = cell.name + "_step_" + std::to_string((int)std::lround(step * 1000)) + "fs";
        sim::Result result = sim::run_deck(session.finish(name), options.run_root + "/" + name);
        outcomes.push_back(session.outcome(run, prefix, result));
    }

    out << "step check: " << cell.name << " " << arc.input << " to " << arc.output << " at " << corner.name
        << ", slew " << format(run.slew_ns) << " ns, load " << format(run.load_pf) << " pF\n";
    double largest = 0;
    for (size_t k = 0; k < outcomes.size(); ++k) {
        const Outcome& got = outcomes[k];
        char line[200];
        std::snprintf(line, sizeof line,
                      "  max step %.1f ps: cell_rise %.2f ps, cell_fall %.2f ps, rise_transition %.2f ps, "
                      "fall_transition %.2f ps\n",
                      k ? second_step_ps : first_step_ps, got.rise.delay * 1000, got.fall.delay * 1000,
                      got.rise.transition * 1000, got.fall.transition * 1000);
        out << line;
    }
    for (auto member : {&Edge::delay, &Edge::transition})
        for (auto edge : {&Outcome::rise, &Outcome::fall})
            largest = std::max(largest, std::fabs((outcomes[0].*edge).*member - (outcomes[1].*edge).*member) * 1000);
    char line[80];
    std::snprintf(line, sizeof line, "  largest difference %.2f ps\n", largest);
    out << line << std::flush;
}

}  // namespace tavel::lib
