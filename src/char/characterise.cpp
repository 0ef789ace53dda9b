// Cell characterisation with ngspice
#include "char/characterise.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "core/error.h"

namespace tavel::lib {

namespace {

// Bench timing. The input ramp is the table's 20-80 % slew stretched to the
// full swing, and it starts kStartNs into the transient. Each edge's window
// is the ramp and then the method's settling time; an output that has not
// settled by the end of its edge fails the run.
constexpr double kStartNs = 0.1;

// A latch run that starts while the latch holds first writes its level:
// the enable is active until kPresetNs, the data pin moves to its level in
// the state at kPresetDataNs, and the run proper starts at kPresetStartNs.
// Edges that are not measured take the grid's fastest slew.
constexpr double kPresetNs = 0.2;
constexpr double kPresetDataNs = 0.4;
constexpr double kPresetStartNs = 0.8;
constexpr double kFastRampNs = 0.01 / 0.6;
constexpr double kGapNs = 0.3;  // between an unmeasured edge and the next

// Estimated cost of starting one ngspice process, loading the models, in
// time points of a transient; only the order of the jobs depends on it
constexpr double kLoadPoints = 2000;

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

// The nets inside the netlist's subcircuit that are not its ports
std::vector<std::string> inner_nets(const std::string& path, const std::string& cell,
                                    const std::vector<std::string>& ports) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open the extracted netlist of " + cell);
    std::set<std::string> found;
    std::string line;
    bool inside = false;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(word);
        if (tokens.empty()) continue;
        std::string keyword = lower(tokens[0]);
        if (keyword == ".subckt") {
            inside = tokens.size() > 1 && tokens[1] == cell;
            continue;
        }
        if (keyword == ".ends") inside = false;
        if (!inside || keyword[0] == '*' || keyword[0] == '+' || keyword[0] == '.') continue;

        // Take the terminals: a device's up to its model, a two-terminal element's two
        size_t last = 0;
        if (keyword[0] == 'x' || keyword[0] == 'm') {
            while (last + 1 < tokens.size() && tokens[last + 1].find('=') == std::string::npos) ++last;
            --last;
        } else {
            last = std::min<size_t>(2, tokens.size() - 1);
        }
        for (size_t k = 1; k <= last; ++k)
            if (std::find(ports.begin(), ports.end(), tokens[k]) == ports.end()) found.insert(tokens[k]);
    }
    return {found.begin(), found.end()};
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
    double step_ps = 5;    // maximum time step
    bool enable = false;   // a latch's opening edge, with its own sequence
    int stored = -1;       // level written first when the run starts in a holding state

    // Time points at the maximum step over both edges
    double points() const { return (enable ? 3 : 2) * (slew_ns / 0.6 + settle_ns) * 1000 / step_ps; }
};

struct Edge {
    double delay = 0, transition = 0, energy = 0;
};

// What a transient gives: the output's rise and its fall, or the pin's charge
struct Outcome {
    Edge rise, fall;
    double charge_rise = 0, charge_fall = 0;  // coulombs into the input pin
};

// A holding state's edges settle by kHeldNs
constexpr double kHeldNs = 3;
constexpr double kHeldStepNs = 0.05;

// A bisection with its edges and limits at its grid point
struct BisectionRun {
    Bisection bisection;
    int state = 0;             // levels of the other inputs
    double enable_ramp = 0, data_ramp = 0;  // full ramps, ns
    double load_pf = 0, step_ps = 5, settle_ns = 3, tolerance_ns = 0.001;
    int steps = 0;             // steps the interval needs
};

// One ngspice deck of a cell at a corner
class Session {
public:
    Session(const CellSpec& cell, const CornerSetup& corner, const Options& options)
        : cell_(&cell), corner_(&corner), options_(&options) {
        ports_ = subckt_ports(cell.netlist, cell.name);
        nets_ = inner_nets(cell.netlist, cell.name, ports_);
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
    void begin(const std::string& what, const std::vector<std::pair<std::string, double>>& nodesets = {}) {
        deck_.str("");
        measures_.clear();
        count_ = 0;
        operating_points_ = 0;
        bisections_ = 0;
        deck_ << "* " << cell_->name << " " << what << " at " << corner_->name << "\n";
        deck_ << model_header(*corner_, options_->pdk_root);
        deck_ << ".temp " << format(corner_->temp) << "\n";
        if (!options_->spice_options.empty()) deck_ << ".option " << options_->spice_options << "\n";
        if (!options_->method.tolerances.empty()) deck_ << ".option " << options_->method.tolerances << "\n";
        deck_ << ".include \"" << cell_->netlist << "\"\n";
        for (const auto& [node, volts] : nodesets) deck_ << ".nodeset v(" << node << ")=" << format(volts) << "\n";
        deck_ << "xdut";
        for (const auto& port : ports_) deck_ << " n_" << lower(port);
        deck_ << " " << cell_->name << "\n";
        for (const auto& port : ports_) {
            if (port == "VPWR" || port == "VPB")
                deck_ << "v_" << lower(port) << " n_" << lower(port) << " 0 " << format(corner_->vdd) << "\n";
            else if (port == "VGND" || port == "VNB")
                deck_ << "v_" << lower(port) << " n_" << lower(port) << " 0 0\n";
        }
        for (size_t i = 0; i < cell_->inputs.size(); ++i)
            deck_ << "v_in" << i << " n_" << lower(cell_->inputs[i]) << " 0 pwl(0 0 1e-9 0)\n";
        // Load each output through a source that measures the load's charge
        for (size_t o = 0; o < cell_->outputs.size(); ++o) {
            deck_ << "v_load" << o << " n_" << lower(cell_->outputs[o].first) << " n_load" << o << " 0\n";
            deck_ << "c_out" << o << " n_load" << o << " 0 1e-18\n";
        }
        deck_ << ".control\nset num_threads=1\n";
    }

    // Leakage of one input state, from an operating point
    // Leakage counts every source's power, so an input held high adds what
    // it drives into diffusion, as a transmission gate's
    std::string leakage(int row) {
        std::string name = "q" + std::to_string(operating_points_++) + "_leak";
        set_levels(row, -1, 1.0, kStartNs, 2.0, -1);
        std::string sum = "i(v_vpwr) + i(v_vpb)";
        int count = (int)cell_->inputs.size();
        for (int i = 0; i < count; ++i)
            if ((row >> (count - 1 - i)) & 1) sum += " + i(v_in" + std::to_string(i) + ")";
        deck_ << "op\nlet " << name << " = -(" << sum << ")\nprint " << name << "\n";
        measures_.push_back(name);

        // Read back a holding latch's output, which a fallback of the
        // operating point to gmin or source stepping can flip
        if (!cell_->latches.empty()) {
            const std::string& output = cell_->latches.front().output;
            deck_ << "let " << name << "_out = v(n_" << lower(output) << ")\nprint " << name << "_out\n";
            measures_.push_back(name + "_out");
        }
        deck_ << "destroy all\n";
        return name;
    }

    // One transient; returns the prefix of its measures
    std::string transient(const Transient& run) {
        if (run.enable) return opening(run);
        const double vdd = corner_->vdd;
        const std::string prefix = "k" + std::to_string(count_++) + "_";
        double ramp = run.slew_ns / 0.6;
        double window = ramp + run.settle_ns;
        double begin = run.stored >= 0 ? kPresetStartNs : kStartNs;
        double t2 = begin + window, stop = t2 + window;
        set_levels(run.state, run.input, ramp, begin, t2, run.stored);
        load(run);
        deck_ << "tran 1e-12 " << format(stop * 1e-9) << " 0 " << format(run.step_ps * 1e-12) << "\n";

        std::string in = "v(n_" + lower(cell_->inputs[run.input]) + ")";
        const std::string first = "FROM=" + format(begin * 1e-9) + " TO=" + format(t2 * 1e-9);
        // End a picosecond short of the stop, which ngspice may not reach exactly
        double end = stop - 0.001;
        const std::string second = "FROM=" + format(t2 * 1e-9) + " TO=" + format(end * 1e-9);
        if (run.arc < 0) {
            // Charge into the pin on each edge
            std::string current = "i(v_in" + std::to_string(run.input) + ")";
            meas(prefix, "qr", "INTEG " + current + " " + first);
            meas(prefix, "qf", "INTEG " + current + " " + second);
        } else {
            std::string out = "v(n_" + lower(run.output) + ")";
            const char* up = run.positive ? "RISE=1" : "FALL=1";
            const char* down = run.positive ? "FALL=1" : "RISE=1";
            const std::string half = format(vdd / 2);
            meas(prefix, "d1", "TRIG " + in + " VAL=" + half + " RISE=1 TARG " + out + " VAL=" + half + " " + up);
            meas(prefix, "d2", "TRIG " + in + " VAL=" + half + " FALL=1 TARG " + out + " VAL=" + half + " " + down);
            edges(prefix, run, begin, t2, end, "", "");
        }
        deck_ << "destroy all\n";
        return prefix;
    }

    // A latch's opening edge: close it on a low data level, raise the data
    // pin, open it (measured, the output rises), close it, lower the data
    // pin and open it again (measured, the output falls)
    std::string opening(const Transient& run) {
        const double vdd = corner_->vdd;
        const LatchSpec& latch = cell_->latches.at(0);
        const std::string prefix = "k" + std::to_string(count_++) + "_";
        double ramp = run.slew_ns / 0.6;
        double window = ramp + run.settle_ns;
        double data_up = kStartNs + kFastRampNs + kGapNs;
        double t1 = data_up + kFastRampNs + kGapNs;
        double shut = t1 + window;
        double data_down = shut + kFastRampNs + kGapNs;
        double t2 = data_down + kFastRampNs + kGapNs;
        double stop = t2 + window, end = stop - 0.001;

        int enable = input_index(latch.enable), data = input_index(latch.data);
        double active = latch.enable_high ? vdd : 0, inactive = vdd - active;
        std::vector<Wave> waves = held_waves(run.state);
        waves[enable] = {{0, active}, {kStartNs, active}, {kStartNs + kFastRampNs, inactive}, {t1, inactive},
                         {t1 + ramp, active}, {shut, active}, {shut + kFastRampNs, inactive}, {t2, inactive},
                         {t2 + ramp, active}};
        waves[data] = {{0, 0}, {data_up, 0}, {data_up + kFastRampNs, vdd}, {data_down, vdd},
                       {data_down + kFastRampNs, 0}};
        write_waves(waves, t2 + ramp);
        load(run);
        deck_ << "tran 1e-12 " << format(stop * 1e-9) << " 0 " << format(run.step_ps * 1e-12) << "\n";

        std::string in = "v(n_" + lower(latch.enable) + ")", out = "v(n_" + lower(run.output) + ")";
        const std::string half = format(vdd / 2);
        const char* opens = latch.enable_high ? "RISE=1" : "FALL=1";
        auto at = [](double ns) { return " TD=" + format(ns * 1e-9); };
        meas(prefix, "d1", "TRIG " + in + " VAL=" + half + at(t1) + " " + opens + " TARG " + out + " VAL=" + half +
                               at(t1) + " RISE=1");
        meas(prefix, "d2", "TRIG " + in + " VAL=" + half + at(t2) + " " + opens + " TARG " + out + " VAL=" + half +
                               at(t2) + " FALL=1");
        edges(prefix, run, t1, t2, end, at(t1), at(t2));
        deck_ << "destroy all\n";
        return prefix;
    }

    // A holding state's node voltages: write the stored level, close the
    // latch, and read every node once the edges have settled. An operating
    // point with these as nodesets then gives the state's leakage; a long
    // transient does not, because the leakage settles in milliseconds.
    std::vector<std::pair<std::string, std::string>> held_nodes(int row, int stored) {
        std::vector<Wave> waves = held_waves(row);
        preset(waves, row, stored);
        write_waves(waves, kPresetStartNs);
        deck_ << "tran 1e-12 " << format(kHeldNs * 1e-9) << " 0 " << format(kHeldStepNs * 1e-9) << "\n";
        std::vector<std::pair<std::string, std::string>> nodes;
        auto read = [&](const std::string& node) {
            std::string name = "h" + std::to_string(operating_points_) + "_" + std::to_string(nodes.size());
            deck_ << "meas tran " << name << " FIND v(" << node << ") AT=" << format((kHeldNs - 0.01) * 1e-9) << "\n";
            measures_.push_back(name);
            nodes.push_back({node, name});
        };
        for (const std::string& net : nets_) read("xdut." + lower(net));
        for (const auto& [output, rows] : cell_->outputs) read("n_" + lower(output));
        deck_ << "destroy all\n";
        ++operating_points_;
        return nodes;
    }

    // One bisection in the deck's own loop. Each step is a transient whose
    // edges are placed by the trial value x; the output's level at the end
    // says whether the latch stored. In a setup trial D moves at a fixed time
    // and the enable closes x later, so the same trial with D moving -x after
    // the close is the hold's, and the failing end, where the latch kept its
    // old level, gives the hold. Prints both ends, the interval's final width,
    // the ends' verdict (1: hi stored, 2: lo failed), whether lo kept the old
    // level, and the steps.
    std::string bisect(const BisectionRun& run) {
        const double vdd = corner_->vdd;
        const LatchSpec& latch = cell_->latches.at(0);
        const Bisection& b = run.bisection;
        const std::string p = "b" + std::to_string(bisections_++) + "_";
        int enable = input_index(latch.enable), data = input_index(latch.data);
        double active = latch.enable_high ? vdd : 0, inactive = vdd - active;
        double old_level = b.rising ? 0 : vdd, new_level = vdd - old_level;
        double re = run.enable_ramp, rd = run.data_ramp;
        bool pulse = b.constraint == "min_pulse_width";
        double reach = std::max(std::fabs(b.lo), std::fabs(b.hi));
        double ref = pulse ? 0.6 + re : 0.3 + re + rd + reach;
        double stop = ref + reach + re + rd + run.settle_ns;
        bool setup = b.constraint.rfind("setup", 0) == 0;
        if (!setup && !pulse) throw Error(cell_->name + ": no bisection for " + b.constraint);
        double target = new_level;

        for (const char* name : {"lo", "hi", "x", "a", "b", "ok", "old", "hiok", "lofail", "loold", "steps", "v"})
            deck_ << "let " << p << name << " = 0\n";
        deck_ << "let " << p << "lo = " << format(b.lo * 1e-9) << "\n";
        deck_ << "let " << p << "hi = " << format(b.hi * 1e-9) << "\n";
        deck_ << "alter c_out" << output_index(latch.output) << " c = " << format(run.load_pf * 1e-12) << "\n";

        // Write one trial at x; steady inputs keep their state's levels
        auto trial = [&](const std::string& x) {
            deck_ << "let " << p << "x = " << x << "\n";
            std::vector<Wave> waves = held_waves(run.state);
            std::string enable_wave, data_wave;
            auto point = [](double ns, double volts) { return " " + format(ns * 1e-9) + " " + format(volts); };
            auto moving = [&](const std::string& name, double volts) {
                return " $&" + p + name + " " + format(volts);
            };
            double f = kFastRampNs;
            if (setup) {
                deck_ << "let " << p << "a = " << format((ref - re / 2) * 1e-9) << " + " << p << "x\n";
                deck_ << "let " << p << "b = " << p << "a + " << format(re * 1e-9) << "\n";
                enable_wave = point(0, active) + moving("a", active) + moving("b", inactive);
                data_wave = point(0, old_level) + point(ref - rd / 2, old_level) + point(ref + rd / 2, new_level);
            } else {
                deck_ << "let " << p << "a = " << format((ref - re / 2) * 1e-9) << " + " << p << "x\n";
                deck_ << "let " << p << "b = " << p << "a + " << format(re * 1e-9) << "\n";
                enable_wave = point(0, active) + point(0.1, active) + point(0.1 + f, inactive) +
                              point(ref - re / 2, inactive) + point(ref + re / 2, active) + moving("a", active) +
                              moving("b", inactive);
                data_wave = point(0, old_level) + point(0.3, old_level) + point(0.3 + f, new_level);
            }
            for (int i = 0; i < (int)waves.size(); ++i) {
                deck_ << "alter @v_in" << i << "[pwl] = [";
                if (i == enable)
                    deck_ << enable_wave;
                else if (i == data)
                    deck_ << data_wave;
                else
                    deck_ << point(0, waves[i].front().second) << point(stop, waves[i].front().second);
                deck_ << " ]\n";
            }
            deck_ << "tran 1e-12 " << format(stop * 1e-9) << " 0 " << format(run.step_ps * 1e-12) << "\n";
            deck_ << "meas tran " << p << "end FIND v(n_" << lower(latch.output) << ") AT="
                  << format((stop - 0.001) * 1e-9) << "\n";
            deck_ << "let " << p << "v = " << p << "end\n";
            deck_ << "let " << p << "ok = abs(" << p << "v - " << format(target) << ") lt " << format(0.1 * vdd)
                  << "\n";
            deck_ << "let " << p << "old = abs(" << p << "v - " << format(old_level) << ") lt " << format(0.1 * vdd)
                  << "\n";
            deck_ << "destroy all\n";
        };

        // Check both ends, then halve the interval
        trial(p + "hi");
        deck_ << "let " << p << "hiok = " << p << "ok\n";
        trial(p + "lo");
        deck_ << "let " << p << "lofail = 1 - " << p << "ok\n";
        deck_ << "let " << p << "loold = " << p << "old\n";
        deck_ << "while (" << p << "hiok and " << p << "lofail) and (" << p << "hi - " << p << "lo gt "
              << format(run.tolerance_ns * 1e-9) << ") and (" << p << "steps lt " << run.steps << ")\n";
        trial("(" + p + "lo + " + p + "hi) / 2");
        deck_ << "if " << p << "ok\nlet " << p << "hi = " << p << "x\nelse\nlet " << p << "lo = " << p
              << "x\nlet " << p << "loold = " << p << "old\nend\n";
        deck_ << "let " << p << "steps = " << p << "steps + 1\n";
        deck_ << "end\n";
        deck_ << "let " << p << "value = " << p << "hi\n";
        deck_ << "let " << p << "width = " << p << "hi - " << p << "lo\n";
        deck_ << "let " << p << "ends = " << p << "hiok + 2 * " << p << "lofail\n";
        for (const char* name : {"value", "lo", "width", "ends", "loold", "steps"}) {
            deck_ << "print " << p << name << "\n";
            measures_.push_back(p + name);
        }
        return p;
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
            if (found == result.values.end()) throw Error(cell_->name + ": measure " + prefix + name + " missing");
            return found->second;
        };
        Outcome outcome;
        const double vdd = corner_->vdd;
        if (run.arc < 0) {
            outcome.charge_rise = -value("qr");
            outcome.charge_fall = value("qf");
            return outcome;
        }

        // Hold the output to its rail at the end of each edge
        double end_first = value("e1"), end_second = value("e2");
        if (!settled(end_first, run.positive ? vdd : 0, vdd) || !settled(end_second, run.positive ? 0 : vdd, vdd))
            throw Error(cell_->name + ": " + run.output + " did not settle for " + cell_->inputs[run.input] + " at " +
                        corner_->name + ", slew " + format(run.slew_ns) + " ns, load " + format(run.load_pf) +
                        " pF (ended at " + format(end_first) + " and " + format(end_second) + " V)");

        // Energy from VPWR and VPB over each edge, less on the rising edge the
        // charge that the load took, which is its CV2 once the output settles
        double energy_first = -value("q1") * vdd, energy_second = -value("q2") * vdd;
        double load_first = value("l1") * vdd, load_second = value("l2") * vdd;
        Edge& first = run.positive ? outcome.rise : outcome.fall;
        Edge& second = run.positive ? outcome.fall : outcome.rise;
        first.delay = value("d1") * 1e9;
        second.delay = value("d2") * 1e9;
        first.energy = energy_first - (run.positive ? load_first : 0);
        second.energy = energy_second - (run.positive ? 0 : load_second);
        outcome.rise.transition = value("tr") * 1e9;
        outcome.fall.transition = value("tf") * 1e9;
        outcome.rise.energy *= 1e12;
        outcome.fall.energy *= 1e12;
        return outcome;
    }

private:
    using Wave = std::vector<std::pair<double, double>>;  // ns, volts

    int output_index(const std::string& pin) const {
        for (size_t o = 0; o < cell_->outputs.size(); ++o)
            if (cell_->outputs[o].first == pin) return (int)o;
        throw Error(cell_->name + ": " + pin + " is no output");
    }

    int input_index(const std::string& pin) const {
        auto found = std::find(cell_->inputs.begin(), cell_->inputs.end(), pin);
        if (found == cell_->inputs.end()) throw Error(cell_->name + ": " + pin + " is no input");
        return (int)(found - cell_->inputs.begin());
    }

    void meas(const std::string& prefix, const std::string& name, const std::string& body) {
        deck_ << "meas tran " << prefix << name << " " << body << "\n";
        measures_.push_back(prefix + name);
    }

    // Load the measured output, and the others only when the method says
    // so; a capacitor of 0 is not allowed
    void load(const Transient& run) {
        for (size_t o = 0; o < cell_->outputs.size(); ++o) {
            bool loaded = cell_->outputs[o].first == run.output || options_->method.load_every_output;
            deck_ << "alter c_out" << o << " c = " << format(loaded ? run.load_pf * 1e-12 : 1e-18) << "\n";
        }
    }

    // Measure the output's transitions, its level at the end of each edge,
    // and the supply's and the load's charge over each edge
    void edges(const std::string& prefix, const Transient& run, double first_ns, double second_ns, double end_ns,
               const std::string& first_delay, const std::string& second_delay) {
        const double vdd = corner_->vdd;
        std::string out = "v(n_" + lower(run.output) + ")";
        const std::string low = format(0.2 * vdd), high = format(0.8 * vdd);
        const std::string first = "FROM=" + format(first_ns * 1e-9) + " TO=" + format(second_ns * 1e-9);
        const std::string second = "FROM=" + format(second_ns * 1e-9) + " TO=" + format(end_ns * 1e-9);
        if (first_delay.empty()) {
            meas(prefix, "tr", "TRIG " + out + " VAL=" + low + " RISE=1 TARG " + out + " VAL=" + high + " RISE=1");
            meas(prefix, "tf", "TRIG " + out + " VAL=" + high + " FALL=1 TARG " + out + " VAL=" + low + " FALL=1");
        } else {
            meas(prefix, "tr", "TRIG " + out + " VAL=" + low + first_delay + " RISE=1 TARG " + out + " VAL=" + high +
                                   first_delay + " RISE=1");
            meas(prefix, "tf", "TRIG " + out + " VAL=" + high + second_delay + " FALL=1 TARG " + out + " VAL=" + low +
                                   second_delay + " FALL=1");
        }
        meas(prefix, "e1", "FIND " + out + " AT=" + format(second_ns * 1e-9));
        meas(prefix, "e2", "FIND " + out + " AT=" + format(end_ns * 1e-9));
        size_t measured = 0;
        while (cell_->outputs[measured].first != run.output) ++measured;
        deck_ << "let supply = i(v_vpwr) + i(v_vpb)\n";
        meas(prefix, "q1", "INTEG supply " + first);
        meas(prefix, "q2", "INTEG supply " + second);
        std::string load = "i(v_load" + std::to_string(measured) + ")";
        meas(prefix, "l1", "INTEG " + load + " " + first);
        meas(prefix, "l2", "INTEG " + load + " " + second);
    }

    // Every input at its level in a truth table row
    Wave level(int row, int input) const {
        int count = (int)cell_->inputs.size();
        bool high = (row >> (count - 1 - input)) & 1;
        double volts = high ? corner_->vdd : 0;
        return {{0, volts}};
    }
    std::vector<Wave> held_waves(int row) const {
        std::vector<Wave> waves;
        for (int i = 0; i < (int)cell_->inputs.size(); ++i) waves.push_back(level(row, i));
        return waves;
    }

    // A steady input ends its list at `steady_end`, as the moving one does
    void write_waves(const std::vector<Wave>& waves, double steady_end) {
        for (size_t i = 0; i < waves.size(); ++i) {
            deck_ << "alter @v_in" << i << "[pwl] = [";
            double last = -1;
            for (auto [ns, volts] : waves[i]) {
                if (!(ns > last)) throw Error(cell_->name + ": an input wave does not move forward in time");
                deck_ << " " << format(ns * 1e-9) << " " << format(volts);
                last = ns;
            }
            if (waves[i].size() == 1) deck_ << " " << format(steady_end * 1e-9) << " " << format(waves[i].front().second);
            deck_ << " ]\n";
        }
    }

    // Write a stored level first where the latch starts holding
    void preset(std::vector<Wave>& waves, int row, int stored) const {
        const LatchSpec& latch = cell_->latches.at(0);
        const double vdd = corner_->vdd;
        int enable = input_index(latch.enable), data = input_index(latch.data);
        double active = latch.enable_high ? vdd : 0;
        double enable_level = level(row, enable).front().second, data_level = level(row, data).front().second;
        if (enable_level == active) throw Error(cell_->name + ": a preset state does not hold");
        waves[enable] = {{0, active}, {kPresetNs, active}, {kPresetNs + kFastRampNs, enable_level}};
        double written = stored ? vdd : 0;
        waves[data] = {{0, written}, {kPresetDataNs, written}, {kPresetDataNs + kFastRampNs, data_level}};
    }

    // Set every input's waveform; the moving input goes from 0 to vdd at
    // `begin` and back at t2, each ramp taking `ramp` ns
    void set_levels(int row, int moving, double ramp, double begin, double t2, int stored) {
        std::vector<Wave> waves = held_waves(row);
        if (stored >= 0) preset(waves, row, stored);
        if (moving >= 0) {
            Wave& wave = waves[moving];
            if (wave.size() > 1 && wave.back().first >= begin)
                throw Error(cell_->name + ": the moving input is still being preset at the start");
            if (wave.back().second != 0) throw Error(cell_->name + ": the moving input does not start low");
            Wave pulse = {{begin, 0}, {begin + ramp, corner_->vdd}, {t2, corner_->vdd}, {t2 + ramp, 0}};
            if (wave.size() == 1) wave = {{0, 0}};
            wave.insert(wave.end(), pulse.begin(), pulse.end());
        }
        write_waves(waves, t2 + ramp);
    }

    const CellSpec* cell_;
    const CornerSetup* corner_;
    const Options* options_;
    std::vector<std::string> ports_, nets_;
    std::ostringstream deck_;
    std::vector<std::string> measures_;
    int count_ = 0;
    int operating_points_ = 0;
    int bisections_ = 0;
};

// The kit peer's scale of an output at each grid point: the largest delay
// plus transition, which sets the window, and the least transition, which
// sets the step
struct KitScale {
    Table settle_base, transition;
};

KitScale kit_scale(const Group& kit, const std::string& cell, const std::string& pin) {
    KitScale scale{kit_grid(kit, cell, pin), kit_grid(kit, cell, pin)};
    for (auto& row : scale.settle_base.values) std::fill(row.begin(), row.end(), 0.0);
    for (auto& row : scale.transition.values) std::fill(row.begin(), row.end(), 1e300);
    const Group* pin_group = kit.child("cell", cell)->child("pin", pin);
    bool found = false;
    for (const Group* timing : pin_group->children("timing"))
        for (auto [delay_type, slew_type] : {std::pair<const char*, const char*>{"cell_rise", "rise_transition"},
                                             {"cell_fall", "fall_transition"}}) {
            std::vector<const Group*> delays = timing->children(delay_type), slews = timing->children(slew_type);
            if (delays.empty() || slews.empty()) continue;
            Table delay = read_table(*delays.front()), slew = read_table(*slews.front());
            const Table& grid = scale.settle_base;
            if (delay.index_1 != grid.index_1 || delay.index_2 != grid.index_2 || slew.index_1 != grid.index_1 ||
                slew.index_2 != grid.index_2)
                throw Error(cell + " pin " + pin + ": a kit table has other indices than the first cell_rise");
            found = true;
            for (size_t i = 0; i < grid.index_1.size(); ++i)
                for (size_t j = 0; j < grid.index_2.size(); ++j) {
                    double& base = scale.settle_base.values[i][j];
                    double& least = scale.transition.values[i][j];
                    base = std::max(base, delay.values[i][j] + slew.values[i][j]);
                    least = std::min(least, slew.values[i][j]);
                }
        }
    if (!found) throw Error(cell + " pin " + pin + ": the kit has no delay and transition tables");
    return scale;
}

// Mark entries that no transient has filled yet
constexpr double kUnfilled = -1e300;

Table empty_like(const Table& grid) {
    Table table = grid;
    table.values.assign(grid.index_1.size(), std::vector<double>(grid.index_2.size(), kUnfilled));
    return table;
}

// Keep the larger figure and the state that gave it
void take_larger(Table& table, std::vector<std::vector<int>>& states, int slew, int load, double value, int state) {
    double& entry = table.values[slew][load];
    if (value > entry) {
        entry = value;
        states[slew][load] = state;
    }
}

// Everything of one cell at one corner
struct Plan {
    const CellSpec* cell = nullptr;
    int corner = 0;
    std::vector<ArcSense> arcs;
    std::vector<int> arc_input;          // index of each arc's input
    std::map<std::string, Table> grids;  // per output
    std::map<std::string, KitScale> scale;
    std::vector<Transient> runs;
    std::vector<Outcome> outcomes;
    std::vector<bool> done;
    std::map<std::tuple<int, int, int, int>, int> index;  // arc, state, slew, load to run
    std::vector<int> caps;               // runs of each input's capacitance
    std::vector<std::pair<int, int>> leak_states;  // truth table row and stored level (-1: none)
    std::vector<double> leakage;         // amperes per leakage state
    std::vector<std::vector<std::pair<std::string, double>>> held_nodesets;  // per leakage state that holds
    std::vector<BisectionRun> bisections;
    std::vector<double> constraint_values;  // ns, per bisection
    std::vector<double> hold_values;     // ns, the hold that each setup bisection gives
    Table constraint_grid;               // the kit peer's enable and data transitions
    std::vector<double> pulse_grid;      // the kit peer's enable transitions
    int bisection_transients = 0;
    int screened_states = 0, kept_states = 0;
};

// The leakage states of a cell: every truth table row, and where a latch
// holds, each row with either stored level
std::vector<std::pair<int, int>> leakage_states(const CellSpec& cell) {
    std::vector<std::pair<int, int>> states;
    const std::string* held = nullptr;
    for (const auto& [output, rows] : cell.outputs)
        if (!cell.latches.empty() && output == cell.latches.front().output) held = &rows;
    for (int row = 0; row < (1 << cell.inputs.size()); ++row) {
        if (!held)
            states.push_back({row, -1});
        else if ((*held)[row] == '-')
            for (int stored : {0, 1}) states.push_back({row, stored});
        else
            states.push_back({row, (*held)[row] == '1' ? 1 : 0});
    }
    return states;
}

// The kit peer's constraint grid, from its setup table, and its pulse width grid
void kit_constraint_grids(const Group& kit, const std::string& cell, Table& constraint, std::vector<double>& pulse) {
    const Group* cell_group = kit.child("cell", cell);
    if (!cell_group) throw Error("no cell " + cell + " in the kit library");
    bool have_setup = false, have_pulse = false;
    for (const Group* pin : cell_group->children("pin"))
        for (const Group* timing : pin->children("timing")) {
            auto type = timing->simple.find("timing_type");
            if (type == timing->simple.end()) continue;
            std::vector<const Group*> rise = timing->children("rise_constraint");
            if (rise.empty()) continue;
            Table table = read_table(*rise.front());
            if (type->second.rfind("setup", 0) == 0 && !have_setup) {
                if (table.index_2.empty()) throw Error(cell + ": a setup table has no index_2");
                constraint = table;
                have_setup = true;
            }
            if (type->second == "min_pulse_width" && !have_pulse) {
                pulse = table.index_1;
                have_pulse = true;
            }
        }
    if (!have_setup || !have_pulse)
        throw Error(cell + ": the kit peer of a latch needs a setup and a min_pulse_width table");
}

// Set a transient's window and step from the kit's scale at its point. The
// window is the settling time plus `factor` times the kit's delay plus
// transition, which the caller has already scaled by the cell's own.
void set_scale(Transient& run, const KitScale& scale, const Method& method, double settle_ns, double factor,
               double quicker = 1) {
    run.settle_ns = settle_ns + factor * scale.settle_base.values[run.slew][run.load];
    if (method.fixed_step_ps > 0)
        run.step_ps = method.fixed_step_ps;
    else
        run.step_ps = std::clamp(method.step_share * quicker * scale.transition.values[run.slew][run.load] * 1000,
                                 method.least_step_ps, method.most_step_ps);
}

// A transient of an arc's state at a grid point, with its window
Transient arc_run(const Plan& plan, const Method& method, int arc, int state, int slew, int load, double settle_ns,
                  double factor, double quicker = 1) {
    const ArcSense& sense = plan.arcs[arc];
    const Table& grid = plan.grids.at(sense.output);
    Transient run{arc, state, plan.arc_input[arc], slew, load, grid.index_1[slew], grid.index_2[load],
                  sense.output, sense.positive, 0, 0};
    run.enable = sense.enable;
    set_scale(run, plan.scale.at(sense.output), method, settle_ns, factor, quicker);
    return run;
}

int add_run(Plan& plan, const Transient& run) {
    plan.runs.push_back(run);
    plan.outcomes.emplace_back();
    plan.done.push_back(false);
    int k = (int)plan.runs.size() - 1;
    if (run.arc >= 0) plan.index[{run.arc, run.state, run.slew, run.load}] = k;
    return k;
}

// One ngspice process: some runs of one plan, and its leakage points
struct Job {
    int plan = 0;
    std::vector<int> runs;
    std::vector<int> bisections;
    bool leakage = false;
    int held = -1;  // a holding leakage state, whose operating point needs a deck of its own
    double cost = 0;
};

// Cut runs of a plan into jobs of at most the stated count
void cut_jobs(const std::vector<int>& runs, int plan, int limit, std::vector<Job>& jobs) {
    size_t next = 0;
    for (int size : job_sizes((int)runs.size(), limit)) {
        Job job;
        job.plan = plan;
        job.runs.assign(runs.begin() + (long)next, runs.begin() + (long)next + size);
        next += (size_t)size;
        jobs.push_back(std::move(job));
    }
}

}  // namespace

bool settled(double level, double rail, double vdd) {
    if (!std::isfinite(level)) return false;
    return std::fabs(level - rail) <= kSettledShare * vdd;
}

void check_job(const std::string& cell, const std::string& corner, int transients, int limit) {
    if (limit < 1) throw Error("characterise: no transient limit per job given");
    if (transients > limit)
        throw Error(cell + " at " + corner + ": a job of " + std::to_string(transients) +
                    " transients, above the limit of " + std::to_string(limit) + " per job");
}

std::vector<int> job_sizes(int count, int limit) {
    if (limit < 1) throw Error("characterise: no transient limit per job given");
    if (count <= 0) return {};
    int jobs = (count + limit - 1) / limit;
    std::vector<int> sizes;
    for (int k = 0; k < jobs; ++k) sizes.push_back(count / jobs + (k < count % jobs ? 1 : 0));
    return sizes;
}

std::vector<std::pair<int, int>> screen_points(int slews, int loads) {
    if (slews < 1 || loads < 1) throw Error("characterise: an empty grid has no screen points");
    std::vector<std::pair<int, int>> points;
    for (auto point : std::vector<std::pair<int, int>>{
             {0, 0}, {0, loads - 1}, {slews - 1, 0}, {slews - 1, loads - 1}, {(slews - 1) / 2, (loads - 1) / 2}})
        if (std::find(points.begin(), points.end(), point) == points.end()) points.push_back(point);
    return points;
}

Method first_method() {
    Method method;
    method.tolerances = "";
    method.fixed_step_ps = 5;
    method.settle_ns = method.screen_settle_ns;
    method.settle_factor = method.screen_settle_factor;
    method.every_state = true;
    return method;
}

Method reference_method() {
    Method method = first_method();
    method.fixed_step_ps = 1;
    method.settle_ns = 0.5;
    method.settle_factor = 5.0;
    return method;
}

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
    if (cell.latches.size() > 1) throw Error(cell.name + ": more than one latch output");
    auto index_of = [&](const std::string& pin) {
        auto found = std::find(cell.inputs.begin(), cell.inputs.end(), pin);
        if (found == cell.inputs.end()) throw Error(cell.name + ": the latch names " + pin + ", which is no input");
        return (int)(found - cell.inputs.begin());
    };
    std::vector<ArcSense> arcs;
    for (const auto& [output, table] : cell.outputs) {
        if ((int)table.size() != rows) throw Error(cell.name + ": " + output + " has " + std::to_string(table.size()) +
                                                   " truth table rows, not " + std::to_string(rows));
        const LatchSpec* latch = nullptr;
        for (const LatchSpec& candidate : cell.latches)
            if (candidate.output == output) latch = &candidate;
        for (int i = 0; i < count; ++i) {
            int bit = 1 << (count - 1 - i);
            ArcSense rising{output, cell.inputs[i], true, {}}, falling{output, cell.inputs[i], false, {}};
            for (int row = 0; row < rows; ++row) {
                if (row & bit) continue;
                char low = table[row], high = table[row | bit];
                bool held = latch && (low == '-' || high == '-');
                if (!held && ((low != '0' && low != '1') || (high != '0' && high != '1')))
                    throw Error(cell.name + ": " + output + " row " + std::to_string(row) + " is not 0 or 1");
                if (held) continue;
                if (low == '0' && high == '1') rising.states.push_back(row);
                if (low == '1' && high == '0') falling.states.push_back(row);
            }
            if (!rising.states.empty()) arcs.push_back(rising);
            if (!falling.states.empty()) arcs.push_back(falling);
        }
        if (!latch) continue;

        // The opening edge of the enable, from every state of the other
        // inputs with the data pin low and the latch closed
        int enable = index_of(latch->enable), data = index_of(latch->data);
        int enable_bit = 1 << (count - 1 - enable), data_bit = 1 << (count - 1 - data);
        ArcSense opening{output, latch->enable, true, {}, true};
        for (int row = 0; row < rows; ++row) {
            bool active = ((row & enable_bit) != 0) == latch->enable_high;
            if ((row & data_bit) || active) continue;
            if (table[row] != '-') throw Error(cell.name + ": " + output + " row " + std::to_string(row) +
                                               " has the enable off but does not hold");
            opening.states.push_back(row);
        }
        if (opening.states.empty()) throw Error(cell.name + ": " + output + " never holds");
        arcs.push_back(opening);
    }
    return arcs;
}

int bisection_steps(double lo, double hi, double tolerance) {
    if (!(tolerance > 0) || !std::isfinite(lo) || !std::isfinite(hi) || !(hi > lo))
        throw Error("bisection: the interval and the tolerance must be finite, with hi above lo and a tolerance above 0");
    int steps = 0;
    for (double width = hi - lo; width > tolerance; width /= 2) ++steps;
    return steps;
}

void check_bisection(const std::string& cell, const std::string& corner, const Bisection& bisection,
                     double tolerance, int limit) {
    int steps = bisection_steps(bisection.lo, bisection.hi, tolerance);
    if (steps > limit)
        throw Error(cell + " at " + corner + ": the " + bisection.constraint + " bisection (" +
                    (bisection.rising ? "rise" : "fall") + ", grid point " + std::to_string(bisection.enable_slew) +
                    ", " + std::to_string(bisection.data_slew) + ") needs " + std::to_string(steps) +
                    " steps to come within " + format(tolerance) + " ns, above the limit of " +
                    std::to_string(limit));
}

LatchConstraints latch_constraints(const std::string& cell, const LatchSpec& latch, const Table& grid,
                                   const std::vector<double>& pulse_grid, const std::vector<Bisection>& bisections,
                                   const std::vector<double>& values) {
    if (bisections.size() != values.size()) throw Error(cell + ": a bisection has no value");
    Table shape = grid;
    for (auto& row : shape.values) std::fill(row.begin(), row.end(), -INFINITY);
    LatchConstraints found;
    found.pulse = {latch.output, latch.enable_high, {}};
    found.pulse.width.index_1 = pulse_grid;
    found.pulse.width.values.assign(1, std::vector<double>(pulse_grid.size(), -INFINITY));
    for (size_t b = 0; b < bisections.size(); ++b) {
        const Bisection& what = bisections[b];
        if (!std::isfinite(values[b])) throw Error(cell + ": a " + what.constraint + " value is not finite");
        if (what.constraint == "min_pulse_width") {
            // Take the longer of the pulses that write either level
            if (what.enable_slew < 0 || what.enable_slew >= (int)pulse_grid.size())
                throw Error(cell + ": a min_pulse_width point is off the grid");
            double& entry = found.pulse.width.values[0][what.enable_slew];
            entry = std::max(entry, values[b]);
            continue;
        }
        if (what.enable_slew < 0 || what.data_slew < 0 || what.enable_slew >= (int)grid.index_1.size() ||
            what.data_slew >= (int)grid.index_2.size())
            throw Error(cell + ": a " + what.constraint + " point is off the grid");
        auto same = [&](const Constraint& c) { return c.type == what.constraint; };
        auto at = std::find_if(found.data.begin(), found.data.end(), same);
        if (at == found.data.end()) {
            found.data.push_back({latch.enable, what.constraint, shape, shape});
            at = found.data.end() - 1;
        }
        double& entry = (what.rising ? at->rise : at->fall).values[what.enable_slew][what.data_slew];
        if (std::isfinite(entry)) throw Error(cell + ": a " + what.constraint + " entry is bisected twice");
        entry = values[b];
    }
    for (const Constraint& constraint : found.data)
        for (const Table* table : {&constraint.rise, &constraint.fall})
            for (const auto& row : table->values)
                for (double value : row)
                    if (!std::isfinite(value))
                        throw Error(cell + ": a " + constraint.type + " entry no bisection filled");
    for (double value : found.pulse.width.values[0])
        if (!std::isfinite(value)) throw Error(cell + ": a min_pulse_width entry no bisection filled");
    return found;
}

std::set<int> keep_states(const std::vector<Screened>& screened, double margin) {
    using Figures = std::array<double, 4>;
    if (!(margin >= 0) || !std::isfinite(margin)) throw Error("side states: the tie margin must be 0 or more");
    std::map<int, std::map<int, Figures>> figures;  // state, point
    std::set<int> points;
    for (const Screened& item : screened) {
        Figures four{item.rise, item.fall, item.rise_transition, item.fall_transition};
        for (double value : four)
            if (!std::isfinite(value))
                throw Error("side states: a screened figure of state " + std::to_string(item.state) + " at point " +
                            std::to_string(item.point) + " is not finite");
        if (!figures[item.state].emplace(item.point, four).second)
            throw Error("side states: state " + std::to_string(item.state) + " is screened twice at point " +
                        std::to_string(item.point));
        points.insert(item.point);
    }
    for (const auto& [state, at] : figures)
        for (int point : points)
            if (!at.count(point))
                throw Error("side states: state " + std::to_string(state) + " has no screened figures at point " +
                            std::to_string(point));

    // Start from the least of each figure at each point
    std::map<int, Figures> best;
    for (const auto& [state, at] : figures)
        for (const auto& [point, four] : at) {
            auto [found, added] = best.emplace(point, four);
            if (added) continue;
            for (int k = 0; k < 4; ++k) found->second[k] = std::min(found->second[k], four[k]);
        }

    // Keep the state that exceeds the kept ones most until none does by more than the margin
    std::set<int> kept;
    while (kept.size() < figures.size()) {
        int pick = 0;
        double largest = -INFINITY;
        for (const auto& [state, at] : figures) {
            if (kept.count(state)) continue;
            double excess = -INFINITY;
            for (const auto& [point, four] : at)
                for (int k = 0; k < 4; ++k) excess = std::max(excess, four[k] - best[point][k]);
            if (excess > largest) {
                largest = excess;
                pick = state;
            }
        }
        if (!kept.empty() && largest <= margin) break;
        kept.insert(pick);
        for (const auto& [point, four] : figures[pick])
            for (int k = 0; k < 4; ++k) best[point][k] = std::max(best[point][k], four[k]);
    }
    return kept;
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
                                            Counts& counts, std::vector<EntrySource>* sources) {
    if (kits.size() != corners.size()) throw Error("characterise: a kit library is needed for every corner");
    if (options.transient_limit < 1) throw Error("characterise: no transient limit given");
    if (options.job_transients < 1) throw Error("characterise: no transient limit per job given");
    const Method& method = options.method;
    auto start = std::chrono::steady_clock::now();
    auto say = [&](const std::string& line) {
        if (options.progress) *options.progress << "char: " << line << std::endl;
    };

    // Lay out every cell at every corner
    std::vector<Plan> plans;
    for (const CellSpec& cell : cells)
        for (size_t c = 0; c < corners.size(); ++c) {
            Plan plan;
            plan.cell = &cell;
            plan.corner = (int)c;
            plan.arcs = find_arcs(cell);
            for (const ArcSense& arc : plan.arcs)
                plan.arc_input.push_back((int)(std::find(cell.inputs.begin(), cell.inputs.end(), arc.input) -
                                               cell.inputs.begin()));
            for (const auto& [output, rows] : cell.outputs) {
                plan.grids[output] = kit_grid(*kits[c], cell.peer, output);
                plan.scale[output] = kit_scale(*kits[c], cell.peer, output);
            }
            if (!cell.latches.empty()) kit_constraint_grids(*kits[c], cell.peer, plan.constraint_grid, plan.pulse_grid);
            plans.push_back(std::move(plan));
        }
    long peak = 0;

    // Write, order, run and read the jobs of one phase
    auto run_phase = [&](std::vector<Job>& jobs, const std::string& phase) {
        std::vector<sim::Run> runs;
        std::vector<Session> sessions;
        std::vector<std::vector<std::string>> prefixes(jobs.size()), bisection_names(jobs.size());
        std::vector<std::vector<std::pair<int, std::string>>> leak_names(jobs.size());
        std::vector<std::vector<std::pair<int, std::vector<std::pair<std::string, std::string>>>>> held_names(
            jobs.size());
        sessions.reserve(jobs.size());
        std::map<int, int> part;  // per plan, the number of its jobs so far
        for (size_t j = 0; j < jobs.size(); ++j) {
            Job& job = jobs[j];
            Plan& plan = plans[job.plan];
            const CornerSetup& corner = corners[plan.corner];
            sessions.emplace_back(*plan.cell, corner, options);
            Session& session = sessions.back();
            session.begin(phase, job.held >= 0 ? plan.held_nodesets.at(job.held)
                                               : std::vector<std::pair<std::string, double>>{});
            auto holds = [&](int s) {
                auto [row, stored] = plan.leak_states[s];
                if (stored < 0 || plan.cell->latches.empty()) return false;
                for (const auto& [output, rows] : plan.cell->outputs)
                    if (output == plan.cell->latches.front().output) return rows[row] == '-';
                throw Error(plan.cell->name + ": the latch output has no truth table");
            };
            if (job.leakage)
                for (int s = 0; s < (int)plan.leak_states.size(); ++s) {
                    auto [row, stored] = plan.leak_states[s];
                    if (holds(s))
                        held_names[j].push_back({s, session.held_nodes(row, stored)});
                    else
                        leak_names[j].push_back({s, session.leakage(row)});
                }
            if (job.held >= 0) {
                if (!holds(job.held)) throw Error(plan.cell->name + ": a leakage state with nodesets does not hold");
                leak_names[j].push_back({job.held, session.leakage(plan.leak_states[job.held].first)});
            }
            job.cost = kLoadPoints;
            for (int k : job.runs) {
                prefixes[j].push_back(session.transient(plan.runs[k]));
                job.cost += plan.runs[k].points();
            }
            int bisection_transients = 0;
            for (int b : job.bisections) {
                const BisectionRun& bisection = plan.bisections[b];
                bisection_names[j].push_back(session.bisect(bisection));
                bisection_transients += bisection.steps + 2;
                double stop = 2 * (bisection.enable_ramp + bisection.data_ramp) + 3 + bisection.settle_ns;
                job.cost += (bisection.steps + 2) * stop * 1000 / bisection.step_ps;
            }
            check_job(plan.cell->name, corner.name, session.transients() + bisection_transients,
                      options.job_transients);
            runs.push_back(session.finish(plan.cell->name + "_" + corner.name + "_" + phase + "_" +
                                          std::to_string(part[job.plan]++)));
        }

        // The longest first, so that no core waits on one at the end
        std::vector<size_t> order(jobs.size());
        for (size_t j = 0; j < order.size(); ++j) order[j] = j;
        std::stable_sort(order.begin(), order.end(), [&](size_t x, size_t y) { return jobs[x].cost > jobs[y].cost; });
        std::vector<sim::Run> ordered;
        for (size_t j : order) ordered.push_back(runs[j]);
        int workers = options.cores;
        if (peak > 0) workers = sim::job_count(options.cores, peak, sim::available_memory_kb());
        workers = std::max(1, std::min(workers, (int)ordered.size()));
        say(phase + ": " + std::to_string(ordered.size()) + " jobs on " + std::to_string(workers) + " workers");
        std::vector<sim::Result> finished =
            sim::run_all(ordered, options.run_root + "/" + phase, workers, options.progress);

        for (size_t o = 0; o < order.size(); ++o) {
            size_t j = order[o];
            const sim::Result& result = finished[o];
            Job& job = jobs[j];
            Plan& plan = plans[job.plan];
            peak = std::max(peak, result.peak_kb);
            counts.jobs += 1;
            counts.ngspice_seconds += result.cpu_seconds;
            counts.plan_seconds[plan.cell->name + " " + corners[plan.corner].name] += result.cpu_seconds;
            counts.transients += (int)job.runs.size();
            for (size_t n = 0; n < job.bisections.size(); ++n) {
                int b = job.bisections[n];
                const BisectionRun& bisection = plan.bisections[b];
                const std::string& prefix = bisection_names[j][n];
                auto value = [&](const char* name) {
                    auto found = result.values.find(prefix + name);
                    if (found == result.values.end())
                        throw Error(plan.cell->name + ": bisection measure " + prefix + name + " missing");
                    return found->second;
                };
                const Bisection& what = bisection.bisection;
                std::string named = plan.cell->name + " at " + corners[plan.corner].name + ": " + what.constraint +
                                    (what.rising ? " rise" : " fall") + " at grid point " +
                                    std::to_string(what.enable_slew) + ", " + std::to_string(what.data_slew);
                int ends = (int)std::lround(value("ends"));
                int steps = (int)std::lround(value("steps"));
                double width = value("width") * 1e9;
                counts.transients += 2 + steps;
                counts.bisections += 1;
                if (!(ends & 1)) throw Error(named + ": the latch did not store at the interval's end " + format(what.hi) + " ns");
                if (ends == 1 && what.constraint == "min_pulse_width") {
                    // The shortest pulse that reaches the rail already writes
                    plan.constraint_values[b] = what.lo;
                    continue;
                }
                if (!(ends & 2)) throw Error(named + ": the latch stored at the interval's end " + format(what.lo) + " ns");
                if ((int)std::lround(value("loold")) != 1)
                    throw Error(named + ": at the failing end the output kept neither level");
                if (steps != bisection.steps || width > options.method.bisection_tolerance_ps / 1000 * (1 + 1e-9))
                    throw Error(named + ": " + std::to_string(steps) + " steps left " + format(width) +
                                " ns, against " + std::to_string(bisection.steps) + " steps to " +
                                format(options.method.bisection_tolerance_ps / 1000) + " ns");
                // Keep clear of the edge, which another deck finds a few tenths of a picosecond away
                double guard = options.method.bisection_guard_ps / 1000;
                plan.constraint_values[b] = value("value") * 1e9 + guard;
                plan.hold_values[b] = -value("lo") * 1e9 + guard;
            }
            if (result.cpu_seconds > counts.longest_job_seconds) {
                counts.longest_job_seconds = result.cpu_seconds;
                counts.longest_job = ordered[o].name;
            }
            for (size_t n = 0; n < job.runs.size(); ++n) {
                int k = job.runs[n];
                plan.outcomes[k] = sessions[j].outcome(plan.runs[k], prefixes[j][n], result);
                plan.done[k] = true;
            }
            for (const auto& [s, name] : leak_names[j]) {
                auto found = result.values.find(name);
                if (found == result.values.end())
                    throw Error(plan.cell->name + ": leakage of state " + std::to_string(s) + " missing");
                plan.leakage[s] = found->second;
                counts.operating_points += 1;
                int stored = plan.leak_states[s].second;
                if (stored < 0) continue;
                auto output = result.values.find(name + "_out");
                double vdd = corners[plan.corner].vdd;
                if (output == result.values.end() || !std::isfinite(output->second) ||
                    std::fabs(output->second - (stored ? vdd : 0)) > 0.1 * vdd)
                    throw Error(plan.cell->name + " at " + corners[plan.corner].name + ": the operating point of "
                                "leakage state " + std::to_string(s) + " left the latch's output away from " +
                                std::to_string(stored));
            }
            for (const auto& [s, nodes] : held_names[j]) {
                auto& nodesets = plan.held_nodesets.at(s);
                nodesets.clear();
                for (const auto& [node, name] : nodes) {
                    auto found = result.values.find(name);
                    if (found == result.values.end())
                        throw Error(plan.cell->name + ": node " + node + " of state " + std::to_string(s) + " missing");
                    nodesets.push_back({node, found->second});
                }
            }
        }
    };

    // Screen: each input's capacitance and the leakage of every state in a
    // job of their own, and every side state of an arc with more than one at
    // the screen points
    std::vector<Job> jobs;
    for (size_t p = 0; p < plans.size(); ++p) {
        Plan& plan = plans[p];
        const CornerSetup& corner = corners[plan.corner];
        const CellSpec& cell = *plan.cell;
        plan.leak_states = leakage_states(cell);
        plan.leakage.assign(plan.leak_states.size(), NAN);
        plan.held_nodesets.assign(plan.leak_states.size(), {});
        Job statics;
        statics.plan = (int)p;
        statics.leakage = true;
        const std::string& first_output = cell.outputs.front().first;
        const Table& first_grid = plan.grids[first_output];
        for (int i = 0; i < (int)cell.inputs.size(); ++i) {
            Transient cap{-1, 0, i, 0, 0, first_grid.index_1[0], first_grid.index_2[0], first_output, true, 0, 0};
            set_scale(cap, plan.scale[first_output], method, method.screen_settle_ns, method.screen_settle_factor);
            // Take a latch's data pin while the latch is open, where it drives the storage node
            if (!cell.latches.empty() && cell.inputs[i] == cell.latches.front().data) {
                const LatchSpec& latch = cell.latches.front();
                int enable = (int)(std::find(cell.inputs.begin(), cell.inputs.end(), latch.enable) -
                                   cell.inputs.begin());
                if (latch.enable_high) cap.state = 1 << ((int)cell.inputs.size() - 1 - enable);
            }
            for (const auto& [output, rows] : cell.outputs)
                if (rows[cap.state] == '-') cap.stored = 0;
            int k = add_run(plan, cap);
            plan.caps.push_back(k);
            statics.runs.push_back(k);
        }
        jobs.push_back(statics);

        std::vector<int> screen;
        if (!method.every_state)
            for (int a = 0; a < (int)plan.arcs.size(); ++a) {
                const ArcSense& arc = plan.arcs[a];
                const Table& grid = plan.grids[arc.output];
                for (int state : arc.states)
                    for (auto [slew, load] : screen_points((int)grid.index_1.size(), (int)grid.index_2.size()))
                        screen.push_back(add_run(plan, arc_run(plan, method, a, state, slew, load,
                                                               method.screen_settle_ns,
                                                               method.screen_settle_factor)));
            }
        // Bisect each latch constraint at every point of the peer's grids
        if (!cell.latches.empty()) {
            const LatchSpec& latch = cell.latches.front();
            const std::string closing = latch.enable_high ? "_falling" : "_rising";
            const Table& grid = plan.grids[latch.output];
            double tolerance = method.bisection_tolerance_ps / 1000;
            auto add = [&](const std::string& constraint, bool rising, int enable_slew, int data_slew) {
                BisectionRun run;
                bool pulse = constraint == "min_pulse_width";
                run.enable_ramp = (pulse ? plan.pulse_grid[enable_slew] : plan.constraint_grid.index_1[enable_slew]) / 0.6;
                run.data_ramp = pulse ? kFastRampNs : plan.constraint_grid.index_2[data_slew] / 0.6;
                run.bisection = {constraint, rising, enable_slew, data_slew, 0, 0};
                if (pulse) {
                    run.bisection.lo = run.enable_ramp + 2 * tolerance;
                    run.bisection.hi = run.enable_ramp + 2.0;
                } else {
                    run.bisection.hi = (run.enable_ramp + run.data_ramp) / 2 + 1.0;
                    run.bisection.lo = -run.bisection.hi;
                }
                run.load_pf = grid.index_2.front();
                run.step_ps = std::clamp(100 * std::min(run.enable_ramp, run.data_ramp), method.least_step_ps, 20.0);
                run.settle_ns = method.constraint_settle_ns;
                run.tolerance_ns = tolerance;
                check_bisection(cell.name, corner.name, run.bisection, tolerance, method.bisection_steps);
                run.steps = bisection_steps(run.bisection.lo, run.bisection.hi, tolerance);
                plan.bisections.push_back(run);
                plan.bisection_transients += run.steps + 2;
            };
            for (const std::string& constraint : {"setup" + closing})
                for (bool rising : {true, false})
                    for (int e = 0; e < (int)plan.constraint_grid.index_1.size(); ++e)
                        for (int d = 0; d < (int)plan.constraint_grid.index_2.size(); ++d) add(constraint, rising, e, d);
            for (int e = 0; e < (int)plan.pulse_grid.size(); ++e)
                for (bool rising : {true, false}) add("min_pulse_width", rising, e, 0);
            plan.constraint_values.assign(plan.bisections.size(), 0.0);
            plan.hold_values.assign(plan.bisections.size(), NAN);

            // Fill jobs up to the per-job limit
            Job job;
            job.plan = (int)p;
            int filled = 0;
            for (int b = 0; b < (int)plan.bisections.size(); ++b) {
                int size = plan.bisections[b].steps + 2;
                if (filled + size > options.job_transients && !job.bisections.empty()) {
                    jobs.push_back(job);
                    job.bisections.clear();
                    filled = 0;
                }
                job.bisections.push_back(b);
                filled += size;
            }
            if (!job.bisections.empty()) jobs.push_back(job);
        }

        int needed = (int)plan.runs.size() + plan.bisection_transients;
        if (needed > options.transient_limit)
            throw Error(cell.name + " at " + corner.name + " needs " + std::to_string(needed) +
                        " transients to screen, above the limit of " + std::to_string(options.transient_limit));
        cut_jobs(screen, (int)p, options.job_transients, jobs);
        say(cell.name + " at " + corner.name + ": " + std::to_string(needed) + " transients (" +
            std::to_string(plan.bisections.size()) + " bisections) and " + std::to_string(plan.leakage.size()) +
            " leakage states to screen");
    }
    run_phase(jobs, "screen");

    // Sweep the kept states over the whole grid, less the points screened
    jobs.clear();
    for (size_t p = 0; p < plans.size(); ++p) {
        Plan& plan = plans[p];
        const CornerSetup& corner = corners[plan.corner];
        std::vector<int> sweep;
        for (int a = 0; a < (int)plan.arcs.size(); ++a) {
            const ArcSense& arc = plan.arcs[a];
            const Table& grid = plan.grids[arc.output];
            std::set<int> kept(arc.states.begin(), arc.states.end());

            // Scale the sweep's windows by how much slower than its kit peer
            // the arc is, and its steps by how much faster its edges are
            double ratio = 1, quicker = 1;
            if (!method.every_state) {
                std::vector<Screened> screened;
                const KitScale& scale = plan.scale[arc.output];
                for (const auto& [key, k] : plan.index) {
                    if (std::get<0>(key) != a) continue;
                    const Outcome& got = plan.outcomes[k];
                    int slew = std::get<2>(key), load = std::get<3>(key);
                    screened.push_back({std::get<1>(key), slew * (int)grid.index_2.size() + load, got.rise.delay,
                                        got.fall.delay, got.rise.transition, got.fall.transition});
                    double own = std::max(got.rise.delay + got.rise.transition, got.fall.delay + got.fall.transition);
                    double edge = std::min(got.rise.transition, got.fall.transition);
                    if (method.own_scale) {
                        ratio = std::max(ratio, own / scale.settle_base.values[slew][load]);
                        quicker = std::min(quicker, edge / scale.transition.values[slew][load]);
                    }
                }
                if (arc.states.size() > 1) kept = keep_states(screened, method.tie_margin_ps / 1000);
            }
            plan.screened_states += (int)arc.states.size();
            plan.kept_states += (int)kept.size();
            if (arc.states.size() > 1)
                say(plan.cell->name + " at " + corner.name + ": " + arc.input + " to " + arc.output +
                    (arc.positive ? " rising" : " falling") + ", " + std::to_string(kept.size()) + " of " +
                    std::to_string(arc.states.size()) + " side states kept");
            for (int state : kept)
                for (int slew = 0; slew < (int)grid.index_1.size(); ++slew)
                    for (int load = 0; load < (int)grid.index_2.size(); ++load) {
                        // Keep a screened point unless the sweep would take a finer step or a longer window
                        Transient run = arc_run(plan, method, a, state, slew, load, method.settle_ns,
                                                method.settle_factor * ratio, quicker);
                        auto found = plan.index.find({a, state, slew, load});
                        if (found != plan.index.end()) {
                            const Transient& screened = plan.runs[found->second];
                            if (screened.step_ps <= run.step_ps && screened.settle_ns >= run.settle_ns) continue;
                        }
                        sweep.push_back(add_run(plan, run));
                    }
        }
        int total = (int)plan.runs.size() + plan.bisection_transients;
        if (total > options.transient_limit)
            throw Error(plan.cell->name + " at " + corner.name + " needs " + std::to_string(total) +
                        " transients, above the limit of " + std::to_string(options.transient_limit));
        counts.screened_states += plan.screened_states;
        counts.kept_states += plan.kept_states;
        cut_jobs(sweep, (int)p, options.job_transients, jobs);

        // Give each holding leakage state its own operating point
        for (int s = 0; s < (int)plan.leak_states.size(); ++s)
            if (!plan.held_nodesets[s].empty()) {
                Job held;
                held.plan = (int)p;
                held.held = s;
                jobs.push_back(held);
            }
        say(plan.cell->name + " at " + corner.name + ": " + std::to_string(plan.kept_states) + " of " +
            std::to_string(plan.screened_states) + " side states kept, " + std::to_string(sweep.size()) +
            " transients to sweep, " + std::to_string(total) + " in all against the limit of " +
            std::to_string(options.transient_limit));
    }
    run_phase(jobs, "sweep");

    // Fill the tables with the largest figure over the swept states
    std::vector<std::vector<Cell>> result(corners.size());
    for (Plan& plan : plans) {
        const CornerSetup& corner = corners[plan.corner];
        const CellSpec& spec = *plan.cell;
        Cell cell;
        cell.name = spec.name;
        cell.area = spec.area;

        // Leakage per state, naming a latch's stored level
        int count = (int)spec.inputs.size();
        const LatchSpec* latch = spec.latches.empty() ? nullptr : &spec.latches.front();
        for (size_t s = 0; s < plan.leak_states.size(); ++s) {
            auto [row, stored] = plan.leak_states[s];
            std::string when;
            for (int i = 0; i < count; ++i)
                when += (i ? "&" : "") + std::string(((row >> (count - 1 - i)) & 1) ? "" : "!") + spec.inputs[i];
            if (latch) when += "&" + std::string(stored ? "" : "!") + latch->output;
            if (!std::isfinite(plan.leakage[s])) throw Error(spec.name + ": no leakage of state " + when);
            cell.leakage.push_back({when, plan.leakage[s] * corner.vdd * 1e9});
        }

        // Pin capacitance as charge over swing
        for (int i = 0; i < count; ++i) {
            const Outcome& pin = plan.outcomes[plan.caps[i]];
            InputPin input;
            input.name = spec.inputs[i];
            input.rise_capacitance = pin.charge_rise / corner.vdd * 1e12;
            input.fall_capacitance = pin.charge_fall / corner.vdd * 1e12;
            cell.inputs.push_back(input);
        }

        // Latch state, setup and hold of the data pin, and the enable's pulse width
        if (latch) {
            cell.latch_enable = latch->enable;
            cell.latch_data = latch->data;
            auto pin_named = [&](const std::string& name) -> InputPin& {
                for (InputPin& pin : cell.inputs)
                    if (pin.name == name) return pin;
                throw Error(spec.name + ": no input " + name);
            };
            pin_named(latch->enable).clock = true;
            std::vector<Bisection> bisections;
            std::vector<double> values;
            for (size_t b = 0; b < plan.bisections.size(); ++b) {
                Bisection what = plan.bisections[b].bisection;
                bisections.push_back(what);
                values.push_back(plan.constraint_values[b]);
                if (what.constraint.rfind("setup", 0) != 0) continue;
                what.constraint = "hold" + what.constraint.substr(5);
                bisections.push_back(what);
                values.push_back(plan.hold_values[b]);
            }
            LatchConstraints found = latch_constraints(spec.name, *latch, plan.constraint_grid, plan.pulse_grid,
                                                       bisections, values);
            const std::vector<Constraint>& constraints = found.data;
            const PulseWidth& pulse = found.pulse;
            pin_named(latch->data).constraints = constraints;
            pin_named(latch->enable).pulse_widths.push_back(pulse);
        }

        for (const auto& [output, rows] : spec.outputs) {
            OutputPin pin;
            pin.name = output;
            pin.function = latch && latch->output == output ? "IQ" : function_of(spec.inputs, rows);
            const Table& grid = plan.grids[output];
            pin.max_capacitance = grid.index_2.back();
            std::map<std::string, PowerArc> power;
            for (int a = 0; a < (int)plan.arcs.size(); ++a) {
                const ArcSense& arc = plan.arcs[a];
                if (arc.output != output) continue;
                TimingArc timing;
                timing.related_pin = arc.input;
                timing.sense = arc.enable ? "non_unate" : arc.positive ? "positive_unate" : "negative_unate";
                if (arc.enable) timing.type = latch->enable_high ? "rising_edge" : "falling_edge";
                timing.cell_rise = timing.cell_fall = timing.rise_transition = timing.fall_transition =
                    empty_like(grid);
                std::vector<std::vector<int>> none(grid.index_1.size(), std::vector<int>(grid.index_2.size(), -1));
                std::vector<std::vector<int>> rise_state = none, fall_state = none, rise_slew_state = none,
                                              fall_slew_state = none, unused = none;
                if (!power.count(arc.input)) power[arc.input] = {arc.input, empty_like(grid), empty_like(grid)};
                PowerArc& energy = power[arc.input];
                for (const auto& [key, k] : plan.index) {
                    if (std::get<0>(key) != a) continue;
                    if (!plan.done[k]) throw Error(spec.name + ": a transient of " + arc.input + " to " + output +
                                                   " was never run");
                    const Transient& run = plan.runs[k];
                    const Outcome& got = plan.outcomes[k];
                    take_larger(timing.cell_rise, rise_state, run.slew, run.load, got.rise.delay, run.state);
                    take_larger(timing.cell_fall, fall_state, run.slew, run.load, got.fall.delay, run.state);
                    take_larger(timing.rise_transition, rise_slew_state, run.slew, run.load, got.rise.transition,
                                run.state);
                    take_larger(timing.fall_transition, fall_slew_state, run.slew, run.load, got.fall.transition,
                                run.state);
                    take_larger(energy.rise_power, unused, run.slew, run.load, got.rise.energy, run.state);
                    take_larger(energy.fall_power, unused, run.slew, run.load, got.fall.energy, run.state);
                }
                std::pair<const Table*, const std::vector<std::vector<int>>*> tables[] = {
                    {&timing.cell_rise, &rise_state},
                    {&timing.cell_fall, &fall_state},
                    {&timing.rise_transition, &rise_slew_state},
                    {&timing.fall_transition, &fall_slew_state}};
                const char* names[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
                for (int t = 0; t < 4; ++t)
                    for (size_t i = 0; i < grid.index_1.size(); ++i)
                        for (size_t j = 0; j < grid.index_2.size(); ++j) {
                            if (tables[t].first->values[i][j] == kUnfilled)
                                throw Error(spec.name + ": a table of " + arc.input + " to " + output +
                                            " has an entry no transient filled");
                            if (sources)
                                sources->push_back({spec.name, corner.name, output, arc.input, timing.sense, names[t],
                                                    (int)i, (int)j, (*tables[t].second)[i][j]});
                        }
                pin.timing.push_back(std::move(timing));
            }
            for (const std::string& input : spec.inputs)
                if (power.count(input)) pin.power.push_back(power[input]);
            cell.outputs.push_back(std::move(pin));
        }
        result[plan.corner].push_back(std::move(cell));
    }
    counts.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return result;
}

void compare_steps(const CellSpec& cell, const CornerSetup& corner, const Group& kit, int slew, int load,
                   double first_step_ps, double second_step_ps, const Options& options, std::ostream& out) {
    Plan plan;
    plan.cell = &cell;
    plan.arcs = find_arcs(cell);
    if (plan.arcs.empty()) throw Error(cell.name + ": no arc to compare");
    const ArcSense& arc = plan.arcs.front();
    plan.arc_input.push_back((int)(std::find(cell.inputs.begin(), cell.inputs.end(), arc.input) - cell.inputs.begin()));
    plan.grids[arc.output] = kit_grid(kit, cell.peer, arc.output);
    plan.scale[arc.output] = kit_scale(kit, cell.peer, arc.output);
    const Table& grid = plan.grids[arc.output];
    if (slew < 0 || load < 0 || slew >= (int)grid.index_1.size() || load >= (int)grid.index_2.size())
        throw Error(cell.name + ": grid point " + std::to_string(slew) + ", " + std::to_string(load) + " is outside");

    // Run the same transient at both steps
    std::vector<Outcome> outcomes;
    Transient run;
    for (double step : {first_step_ps, second_step_ps}) {
        Options stepped = options;
        stepped.method.fixed_step_ps = step;
        run = arc_run(plan, stepped.method, 0, arc.states.front(), slew, load, stepped.method.screen_settle_ns,
                      stepped.method.screen_settle_factor);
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
