// Library views from characterisation
#include "char/library.h"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include <set>

#include <sys/resource.h>
#include <toml++/toml.hpp>

#include "char/characterise.h"
#include "char/liberty.h"
#include "char/liberty_reader.h"
#include "char/reference.h"
#include "core/error.h"
#include "layout/kit_lef.h"
#include "netlist/cell_config.h"
#include "netlist/function.h"
#include "char/specify.h"

namespace tavel::lib {

namespace fs = std::filesystem;

std::string kit_liberty_path(const std::string& pdk_root, const std::string& process, double temp, double vdd) {
    int millivolts = (int)std::lround(vdd * 1000);
    int degrees = (int)std::lround(temp);

    // Name as the kit does: 025C and 100C, but n40C below zero
    char name[96];
    std::snprintf(name, sizeof name, degrees < 0 ? "sky130_fd_sc_hd__%s_n%02dC_%dv%02d.lib" : "sky130_fd_sc_hd__%s_%03dC_%dv%02d.lib",
                  process.c_str(), std::abs(degrees), millivolts / 1000, (millivolts % 1000) / 10);
    return pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/" + name;
}

namespace {

std::string read_text(const fs::path& path) {
    std::ifstream file(path);
    if (!file) throw Error(path.string() + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream file(path);
    if (!file || !(file << text)) throw Error(path.string() + ": cannot write");
}

// Describe a cell from its function, its size and its extraction
CellSpec described(const LibrarySetup& setup, const std::string& name, const std::string& peer,
                   const fs::path& function_path, const std::string& lef_path) {
    CellFunction function = read_cell_function(function_path.string(), name);
    MacroSize size = macro_size(lef_path, name);
    CellSpec spec;
    spec.name = name;
    spec.peer = peer;
    spec.inputs = function.inputs;
    for (const OutputFunction& output : function.outputs) {
        spec.outputs.push_back({output.name, output.table});
        if (output.latch) spec.latches.push_back({output.name, output.enable, output.data, output.enable_high});
    }
    spec.netlist = fs::absolute(fs::path(setup.build_dir) / "extracted" / (name + ".spice")).string();
    if (!fs::exists(spec.netlist)) throw Error(spec.netlist + ": no extracted netlist; run signoff extract first");
    spec.area = size.width_nm / 1000.0 * size.height_nm / 1000.0;
    return spec;
}

// Describe a library cell from its sources and its built views
CellSpec cell_spec(const LibrarySetup& setup, const std::string& name) {
    fs::path folder = fs::path(setup.cells_dir) / name;
    CellConfig config = read_cell_config((folder / (name + ".toml")).string());
    if (config.peer.empty()) throw Error(config.file + ": no kit peer for the index grids");
    return described(setup, name, config.peer, folder / (name + ".v"),
                     (fs::path(setup.build_dir) / "lef" / (name + ".lef")).string());
}

}  // namespace

namespace {

Options char_options(const LibrarySetup& setup, std::ostream& progress) {
    Options options;
    options.pdk_root = setup.pdk_root;
    options.transient_limit = setup.transient_limit;
    options.job_transients = setup.job_transients;
    options.cores = setup.cores;
    options.method = setup.method;
    options.spice_options = read_spice_options(setup.signoff_config);
    options.progress = &progress;
    return options;
}

}  // namespace

std::string read_spice_options(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw Error(path + ": " + std::string(error.description()));
    }
    auto options = root["spice"]["options"].value<std::string>();
    if (!options) throw Error(path + ": no [spice] options");
    std::istringstream words(*options);
    std::set<std::string> names;
    for (std::string word; words >> word;) {
        size_t equals = word.find('=');
        std::string name = word.substr(0, equals), value = equals == std::string::npos ? "" : word.substr(equals + 1);
        char* end = nullptr;
        double number = value.empty() ? 0 : std::strtod(value.c_str(), &end);
        if (name.empty() || value.empty() || *end != '\0' || !std::isfinite(number))
            throw Error(path + ": [spice] options word \"" + word + "\" is not name=number");
        names.insert(name);
    }
    for (const char* needed : {"gmin", "abstol"})
        if (!names.count(needed)) throw Error(path + ": [spice] options set no " + std::string(needed));
    return *options;
}

void build_library(const LibrarySetup& setup, std::ostream& progress) {
    auto start = std::chrono::steady_clock::now();
    std::vector<CornerSetup> corners = read_corners(setup.limits);
    std::vector<CellSpec> cells;
    for (const auto& name : setup.cells) cells.push_back(cell_spec(setup, name));

    // Read the kit's library of each corner for the peers' grids
    std::vector<Group> kits;
    for (const CornerSetup& corner : corners) {
        std::string path = kit_liberty_path(setup.pdk_root, corner.process, corner.temp, corner.vdd);
        progress << "char: reading " << path << std::endl;
        kits.push_back(read_liberty(path));
    }
    std::vector<const Group*> kit_pointers;
    for (const Group& kit : kits) kit_pointers.push_back(&kit);

    Options options = char_options(setup, progress);
    options.run_root = fs::absolute(fs::path(setup.build_dir) / "run" / "char").string();
    Counts counts;
    std::vector<std::vector<Cell>> libraries = characterise(cells, corners, kit_pointers, options, counts);

    // Write one library per corner
    fs::path lib_dir = fs::path(setup.build_dir) / "lib";
    const Group* typical = nullptr;
    Group typical_library;
    for (size_t c = 0; c < corners.size(); ++c) {
        const CornerSetup& corner = corners[c];
        Corner header{corner.name, "tavel_" + corner.name, corner.vdd, corner.temp,
                      "Generated by tavel char from ngspice runs on the netlists of signoff extract; do not edit."};
        fs::path path = lib_dir / ("tavel_" + corner.name + ".lib");
        std::string text = write_liberty(header, libraries[c]);
        write_text(path, text);
        progress << "char: wrote " << path.string() << std::endl;
        if (corner.name == setup.specify_corner) {
            typical_library = parse_liberty(text, path.string());
            typical = &typical_library;
        }
    }
    if (!typical) throw Error("char: no corner named " + setup.specify_corner + " for the specify delays");

    // Add the specify delays to each functional model
    for (const auto& name : setup.cells) {
        std::string module = read_text(fs::path(setup.cells_dir) / name / (name + ".v"));
        fs::path path = fs::path(setup.build_dir) / "verilog" / (name + ".v");
        write_text(path, add_specify(module, *typical, name, setup.specify_point));
        progress << "char: wrote " << path.string() << std::endl;
    }

    // Report the counts and the times. The ngspice time is each process's
    // user and system time, so it is the core-seconds that the stage used.
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    char line[400];
    std::snprintf(line, sizeof line,
                  "char: %d transients and %d operating points in %d jobs; limits %d transients per cell and corner "
                  "and %d per job; %d of %d side states swept\n"
                  "char: %.1f s wall on %d workers, %.1f s ngspice core-seconds, longest job %.1f s (%s)",
                  counts.transients, counts.operating_points, counts.jobs, setup.transient_limit,
                  setup.job_transients, counts.kept_states, counts.screened_states, seconds, setup.cores,
                  counts.ngspice_seconds, counts.longest_job_seconds, counts.longest_job.c_str());
    progress << line << std::endl;
}

void step_check(const LibrarySetup& setup, const std::string& cell, std::ostream& out) {
    std::vector<CornerSetup> corners = read_corners(setup.limits);
    const CornerSetup* typical = nullptr;
    for (const CornerSetup& corner : corners)
        if (corner.name == setup.specify_corner) typical = &corner;
    if (!typical) throw Error("step check: no corner named " + setup.specify_corner);
    CellSpec spec = cell_spec(setup, cell);
    Group kit = read_liberty(kit_liberty_path(setup.pdk_root, typical->process, typical->temp, typical->vdd));
    Options options;
    options.pdk_root = setup.pdk_root;
    options.run_root = fs::absolute(fs::path(setup.build_dir) / "run" / "step").string();
    options.spice_options = read_spice_options(setup.signoff_config);
    compare_steps(spec, *typical, kit, 3, 3, 5.0, 1.0, options, out);
}

namespace {

// One way of characterising, for the reference report
struct Variant {
    std::string name, rule;
    Method method;
    std::vector<Cell> cells;
    std::vector<EntrySource> sources;
    Counts counts;
};

std::string fixed(double value, int digits) {
    char text[48];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

// A cell of the plan by its inputs and output tables, for counting its arcs
struct PlannedCell {
    std::string name, proxy;
    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, std::string>> outputs;
    int bisections = 0;  // transients of constraint searches at one corner
};

std::string table_of(int inputs, const std::function<bool(int)>& output) {
    std::string rows;
    for (int row = 0; row < (1 << inputs); ++row) rows += output(row) ? '1' : '0';
    return rows;
}

// The ten cells of the plan. Sequential and three-state cells are counted by
// a combinational stand-in of their arcs, named in `proxy`, and the latch
// adds its setup, hold and pulse-width searches.
std::vector<PlannedCell> planned_cells() {
    auto bit = [](int row, int inputs, int i) { return (row >> (inputs - 1 - i)) & 1; };
    std::vector<PlannedCell> cells;
    const std::string exact_sum = "01101001", exact_cout = "00010111";
    cells.push_back({"tavel_ama1_1", "", {"A", "B", "CIN"}, {{"COUT", "00110111"}, {"SUM", "01000001"}}, 0});
    cells.push_back({"tavel_cma_1", "", {"A", "B", "CIN"}, {{"COUT", exact_cout}, {"SUM", exact_sum}}, 0});
    cells.push_back({"tavel_cma_2", "", {"A", "B", "CIN"}, {{"COUT", exact_cout}, {"SUM", exact_sum}}, 0});
    cells.push_back({"tavel_ama3_1", "", {"A", "B", "CIN"}, {{"COUT", "00110111"}, {"SUM", "11001000"}}, 0});
    cells.push_back({"tavel_ama4_1", "", {"A", "B", "CIN"}, {{"COUT", "00001111"}, {"SUM", "01010001"}}, 0});
    cells.push_back({"tavel_aclasum_1", "", {"A", "B"}, {{"SUM", "0110"}}, 0});
    cells.push_back({"tavel_lutmx4_1", "", {"A0", "A1", "A2", "A3", "S0", "S1"},
                     {{"X", table_of(6, [&](int row) {
                           int select = bit(row, 6, 5) * 2 + bit(row, 6, 4);
                           return bit(row, 6, select) == 1;
                       })}},
                     0});
    cells.push_back({"tavel_cymx2_1", "", {"A0", "A1", "S"},
                     {{"X", table_of(3, [&](int row) { return bit(row, 3, bit(row, 3, 2) ? 1 : 0) == 1; })}}, 0});
    cells.push_back({"tavel_sbpass_1", "Z = A & EN", {"A", "EN"}, {{"Z", "0001"}}, 0});
    // Setup and hold on the kit peer's 3 by 3 grids, one bisection for both
    // data edges, and the pulse width writing either level on 3 points: 24
    // bisections, which took 338 transients at tt and 358 at ss in make lib
    // on the commit that gave each setup bisection its hold, the stand-in
    // taking their mean
    cells.push_back({"tavel_cfglat_1", "Q = D & WE, with setup, hold and pulse-width bisections", {"D", "WE"},
                     {{"Q", "0001"}}, 348});
    return cells;
}

}  // namespace

void reference_report(const LibrarySetup& setup, const std::string& cell_name, const std::string& corner_name,
                      const std::string& report, const std::string& command, const std::string& commit,
                      std::ostream& progress) {
    auto start = std::chrono::steady_clock::now();
    if (setup.cells.empty()) throw Error("charref: no library cells given");
    std::vector<CornerSetup> corners = read_corners(setup.limits);
    int chosen = -1;
    for (size_t c = 0; c < corners.size(); ++c)
        if (corners[c].name == corner_name) chosen = (int)c;
    if (chosen < 0) throw Error("charref: no corner named " + corner_name + " in " + setup.limits);
    std::vector<Group> kits;
    for (const CornerSetup& corner : corners)
        kits.push_back(read_liberty(kit_liberty_path(setup.pdk_root, corner.process, corner.temp, corner.vdd)));
    std::vector<const Group*> kit_pointers;
    for (const Group& kit : kits) kit_pointers.push_back(&kit);
    CellSpec spec = cell_spec(setup, cell_name);
    std::vector<CellSpec> library;
    for (const auto& name : setup.cells) library.push_back(cell_spec(setup, name));

    Options base = char_options(setup, progress);
    fs::path runs = fs::absolute(fs::path(setup.build_dir) / "run" / "charref");

    // The reference, the method of 01e219c, each means added in turn, and the CI method with every output loaded
    std::vector<Variant> variants;
    Method ci, method = reference_method();
    variants.push_back({"reference", "every side state, 1 ps step, ramp + 0.5 ns + 5 (d + t) of the kit", method, {},
                        {}, {}});
    method = first_method();
    variants.push_back({"first method", "every side state, 5 ps step, ramp + 0.3 ns + 3 (d + t) of the kit", method,
                        {}, {}, {}});
    method.fixed_step_ps = 0;
    variants.push_back({"+ step", "maximum step " + fixed(ci.step_share, 2) +
                                      " times the kit's least output transition, " + fixed(ci.least_step_ps, 0) +
                                      " ps to " + fixed(ci.most_step_ps, 0) + " ps",
                        method, {}, {}, {}});
    method.tolerances = ci.tolerances;
    variants.push_back({"+ tolerances", "ngspice's step control at " + ci.tolerances, method, {}, {}, {}});
    method.every_state = false;
    method.own_scale = false;
    variants.push_back({"+ states", "side states screened at 5 points, tie margin " + fixed(ci.tie_margin_ps, 2) +
                                        " ps, the first method's windows",
                        method, {}, {}, {}});
    variants.push_back({"+ window (CI)", "each swept window the ramp + " + fixed(ci.settle_ns, 2) + " ns + " +
                                             fixed(ci.settle_factor, 1) +
                                             " (d + t) of the kit, scaled by the arc's own (d + t) over the kit's",
                        ci, {}, {}, {}});
    Method shared = ci;
    shared.load_every_output = true;
    variants.push_back({"every output loaded", "the CI method with the point's load on every output", shared, {}, {},
                        {}});
    for (size_t v = 0; v < variants.size(); ++v) {
        Variant& variant = variants[v];
        progress << "charref: " << cell_name << " at " << corner_name << ", " << variant.name << ": "
                 << variant.rule << std::endl;
        Options options = base;
        options.method = variant.method;
        options.run_root = (runs / ("variant_" + std::to_string(v))).string();
        variant.cells = characterise({spec}, {corners[chosen]}, {kit_pointers[chosen]}, options, variant.counts,
                                     &variant.sources)[0];
    }

    // The whole library by the CI method, as the CI stage runs it
    progress << "charref: the library at every corner by the CI method" << std::endl;
    Options options = base;
    options.run_root = (runs / "library").string();
    Counts stage;
    characterise(library, corners, kit_pointers, options, stage);

    // Write the report
    std::ostringstream out;
    out << "# Characterisation against a reference\n\n";
    out << "Generated by `" << command << "` (tavel charref) at commit " << commit << " on " << setup.cores
        << " cores; do not edit.\n\n";
    out << "The reference runs " << cell_name << " at " << corner_name
        << " with every sensitising side state over the whole grid at a 1 ps maximum step and ngspice's default "
           "tolerances, with each edge's window the ramp, 0.5 ns and five times the kit peer's delay plus "
           "transition. The other rows are runs of the same cell and corner. The first is the method of 01e219c, "
           "each later row adds one means of the CI method, and the row marked CI is the method of `make lib`. "
           "Every run takes energy from VPWR and VPB less the load's measured charge. The bound is 1 % or 1 ps, "
           "whichever is larger, for cell_rise, cell_fall, rise_transition and fall_transition, and 2 % for "
           "internal energy and pin capacitance. A use above 1.00 is past the bound.\n\n";
    out << "## Largest difference from the reference\n\n";
    out << "| run | rule | cell_rise | cell_fall | rise_transition | fall_transition | energy | capacitance |\n";
    out << "|---|---|---|---|---|---|---|---|\n";
    std::vector<std::vector<Difference>> differences;
    for (size_t v = 1; v < variants.size(); ++v) {
        differences.push_back(
            compare_runs(variants[0].cells, variants[0].sources, variants[v].cells, variants[v].sources));
        out << "| " << variants[v].name << " | " << variants[v].rule << " |";
        for (const Difference& difference : differences.back())
            out << " " << fixed(difference.use, 2) << (difference.within() ? "" : " (past)") << " |";
        out << "\n";
    }
    out << "\nWhere the CI method's largest difference of each kind lies (run `+ window (CI)`; figures in ns, pF "
           "and pJ; the states are the reference's and the CI method's at that entry):\n\n";
    out << "| kind | use of bound | reference | CI | where |\n|---|---|---|---|---|\n";
    for (const Difference& difference : differences[4])
        out << "| " << difference.kind << " | " << fixed(difference.use, 2) << " | "
            << fixed(difference.reference, 6) << " | " << fixed(difference.other, 6) << " | " << difference.where
            << " |\n";

    std::vector<Difference> loaded = compare_runs(variants[5].cells, variants[5].sources, variants[6].cells,
                                                  variants[6].sources);
    out << "\nOne transient serving every output that it switches means loading the unmeasured outputs too. Its "
           "largest difference from the CI method, by the same bounds:\n\n";
    out << "| kind | use of bound | CI | every output loaded | where |\n|---|---|---|---|---|\n";
    bool shared_within = true;
    for (const Difference& difference : loaded) {
        shared_within = shared_within && difference.within();
        out << "| " << difference.kind << " | " << fixed(difference.use, 2) << " | " << fixed(difference.reference, 6)
            << " | " << fixed(difference.other, 6) << " | " << difference.where << " |\n";
    }
    out << "\n"
        << (shared_within ? "Every figure stays within its bound, so the means could serve this cell.\n"
                          : "A figure moves past its bound, so the CI method does not use this means.\n");

    out << "\n## Gain of each means\n\n";
    out << "Transients and ngspice core-seconds (user and system time of every ngspice process, model loads "
           "included) of " << cell_name << " at " << corner_name << ".\n\n";
    out << "| run | transients | jobs | side states swept | core-seconds | longest job (s) | gain over the row above |\n";
    out << "|---|---|---|---|---|---|---|\n";
    for (size_t v = 0; v < variants.size(); ++v) {
        const Counts& counts = variants[v].counts;
        std::string gain = v >= 2 && v <= 5 ? fixed(variants[v - 1].counts.ngspice_seconds / counts.ngspice_seconds, 2)
                                            : "";
        out << "| " << variants[v].name << " | " << counts.transients << " | " << counts.jobs << " | "
            << counts.kept_states << " of " << counts.screened_states << " | " << fixed(counts.ngspice_seconds, 1)
            << " | " << fixed(counts.longest_job_seconds, 1) << " | " << gain << " |\n";
    }
    double single = 0;
    std::string single_name;
    for (const auto& [name, seconds] : stage.plan_seconds)
        if (seconds > single) {
            single = seconds;
            single_name = name;
        }
    out << "\nJobs: in the library run below, the longest job took " << fixed(stage.longest_job_seconds, 1)
        << " s of ngspice time (" << stage.longest_job << "), where one session for each cell and corner, as at "
        << "01e219c, would have run " << single_name << " alone for about " << fixed(single, 1)
        << " s, so the stage's wall time could not fall below that on any number of cores.\n";

    out << "\n## The library as the CI stage runs it\n\n";
    out << "| cells | corners | transients | operating points | jobs | side states swept | core-seconds | "
           "longest job (s) | wall time (s) on " << setup.cores << " cores |\n";
    out << "|---|---|---|---|---|---|---|---|---|\n";
    out << "| " << library.size() << " | " << corners.size() << " | " << stage.transients << " | "
        << stage.operating_points << " | " << stage.jobs << " | " << stage.kept_states << " of "
        << stage.screened_states << " | " << fixed(stage.ngspice_seconds, 1) << " | "
        << fixed(stage.longest_job_seconds, 1) << " | " << fixed(stage.seconds, 1) << " |\n";

    // Project ten cells on 2 cores from the counts
    double per_transient = stage.ngspice_seconds / stage.transients;
    double kept_share = (double)stage.kept_states / stage.screened_states;
    out << "\n## Projection for the ten cells of the plan on 2 cores\n\n";
    out << "Each cell's sensitising states come from its function. Every state is screened at 5 points, and where "
           "an arc has more than one, a share of " << fixed(kept_share, 2)
        << " of its states (the share that the library run above kept) is swept over the other 44 points of the kit "
           "peer's grid. Each transient is taken at the library run's "
        << fixed(per_transient, 3)
        << " core-seconds. The latch and the pass gate are counted by a combinational stand-in of their arcs, "
           "and the latch adds its constraint searches.\n\n";
    out << "| cell | stand-in | sensitising states | transients at one corner |\n|---|---|---|---|\n";
    double total = 0;
    for (const PlannedCell& planned : planned_cells()) {
        CellSpec stand_in;
        stand_in.name = planned.name;
        stand_in.inputs = planned.inputs;
        stand_in.outputs = planned.outputs;
        int states = 0;
        double transients = (double)planned.inputs.size() + planned.bisections;
        for (const ArcSense& arc : find_arcs(stand_in)) {
            states += (int)arc.states.size();
            double kept = arc.states.size() > 1 ? std::max(1.0, kept_share * arc.states.size()) : 1.0;
            transients += 5.0 * arc.states.size() + kept * 44;
        }
        total += transients;
        out << "| " << planned.name << " | " << (planned.proxy.empty() ? "its function" : planned.proxy) << " | "
            << states << " | " << fixed(transients, 0) << (planned.bisections ? " (" + std::to_string(planned.bisections) + " in searches)" : "")
            << " |\n";
    }
    double core_seconds = total * corners.size() * per_transient;
    out << "\nAt " << corners.size() << " corners that is " << fixed(total * corners.size(), 0) << " transients and "
        << fixed(core_seconds, 0) << " core-seconds, or " << fixed(core_seconds / 2 / 60, 1)
        << " minutes on 2 cores with both busy, against the stage's 15 minutes.\n";

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    out << "\n`make charref` took " << fixed(seconds / 60, 1) << " minutes of wall time here.\n";
    write_text(report, out.str());
    progress << "charref: wrote " << report << std::endl;
}

namespace {

// The kit cell as tavel characterises it: its function from peers/PEER, its
// extraction by signoff and its size from the kit's LEF
CellSpec peer_spec(const LibrarySetup& setup, const std::string& peers_dir, const std::string& name) {
    return described(setup, name, name, fs::path(peers_dir) / name / (name + ".v"), kit_lef_path());
}

std::string figure(double value, int digits) {
    char text[40];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

const InputPin& input_named(const Cell& cell, const std::string& name) {
    for (const InputPin& pin : cell.inputs)
        if (pin.name == name) return pin;
    throw Error(cell.name + ": no input " + name);
}

const Constraint& constraint_named(const InputPin& pin, const std::string& prefix) {
    for (const Constraint& constraint : pin.constraints)
        if (constraint.type.rfind(prefix, 0) == 0) return constraint;
    throw Error("pin " + pin.name + " has no " + prefix + " constraint");
}

}  // namespace

void peer_report(const LibrarySetup& setup, const std::string& cell_name, const std::string& peers_dir,
                 const std::string& report, const std::string& command, const std::string& commit,
                 std::ostream& progress) {
    std::vector<CornerSetup> corners = read_corners(setup.limits);
    std::vector<Group> kits;
    for (const CornerSetup& corner : corners)
        kits.push_back(read_liberty(kit_liberty_path(setup.pdk_root, corner.process, corner.temp, corner.vdd)));
    std::vector<const Group*> kit_pointers;
    for (const Group& kit : kits) kit_pointers.push_back(&kit);
    CellSpec own = cell_spec(setup, cell_name);
    CellSpec peer = peer_spec(setup, peers_dir, own.peer);
    if (own.inputs.size() != peer.inputs.size() || own.outputs.size() != peer.outputs.size() ||
        own.latches.size() != peer.latches.size())
        throw Error(cell_name + " and " + peer.name + " do not have the same pins and latches");
    bool latch = !own.latches.empty();

    Options options = char_options(setup, progress);
    options.run_root = fs::absolute(fs::path(setup.build_dir) / "run" / "peer").string();
    Counts counts;
    auto libraries = characterise({own, peer}, corners, kit_pointers, options, counts);
    for (const auto& library : libraries)
        if (library.size() != 2) throw Error("peer report: a corner lacks a cell");

    // Pins are matched by their place in each module's port list
    const GridPoint delay_point{3, 3}, constraint_point{0, 0};
    auto table_at = [](const Table& table, GridPoint point) { return table.values.at(point.slew).at(point.load); };
    auto spec_of = [&](int k) -> const CellSpec& { return k ? peer : own; };
    auto arc_of = [&](const Cell& cell, const std::string& input, bool rise) {
        double largest = -INFINITY;
        for (const OutputPin& pin : cell.outputs)
            for (const TimingArc& arc : pin.timing)
                if (arc.related_pin == input)
                    largest = std::max(largest, table_at(rise ? arc.cell_rise : arc.cell_fall, delay_point));
        if (!std::isfinite(largest)) throw Error(cell.name + ": no timing arc from " + input);
        return largest;
    };
    auto energy_of = [&](const Cell& cell, const std::string& input, bool rise) {
        double largest = -INFINITY;
        for (const OutputPin& pin : cell.outputs)
            for (const PowerArc& arc : pin.power)
                if (arc.related_pin == input)
                    largest = std::max(largest, table_at(rise ? arc.rise_power : arc.fall_power, delay_point));
        if (!std::isfinite(largest)) throw Error(cell.name + ": no internal power from " + input);
        return largest;
    };

    struct Row {
        std::string name;
        std::function<std::string(const Cell&, const CellSpec&)> value;
    };
    std::vector<Row> rows = {
        {"width (sites of 0.46 um)", [](const Cell& cell, const CellSpec&) { return figure(cell.area / 2.72 / 0.46, 0); }},
        {"area (um2)", [](const Cell& cell, const CellSpec&) { return figure(cell.area, 3); }},
    };
    for (size_t i = 0; i < own.inputs.size(); ++i)
        rows.push_back({own.inputs[i] + " to " + own.outputs[0].first + ", rise and fall (ps)",
                        [&, i](const Cell& cell, const CellSpec& spec) {
                            return figure(1000 * arc_of(cell, spec.inputs[i], true), 1) + ", " +
                                   figure(1000 * arc_of(cell, spec.inputs[i], false), 1);
                        }});
    if (latch) {
        auto constraint = [&](const std::string& prefix) {
            return [&, prefix](const Cell& cell, const CellSpec& spec) {
                const Constraint& found = constraint_named(input_named(cell, spec.latches[0].data), prefix);
                return figure(1000 * table_at(found.rise, constraint_point), 1) + ", " +
                       figure(1000 * table_at(found.fall, constraint_point), 1);
            };
        };
        rows.push_back({"setup, data rising and falling (ps)", constraint("setup")});
        rows.push_back({"hold, data rising and falling (ps)", constraint("hold")});
        rows.push_back({"least enable pulse (ps)", [&](const Cell& cell, const CellSpec& spec) {
                            const InputPin& pin = input_named(cell, spec.latches[0].enable);
                            if (pin.pulse_widths.empty()) throw Error(cell.name + ": no pulse width");
                            return figure(1000 * pin.pulse_widths[0].width.values.at(0).at(constraint_point.slew), 1);
                        }});
    }
    rows.push_back({"leakage, mean and largest state (nW)", [](const Cell& cell, const CellSpec&) {
                        double total = 0, largest = 0;
                        for (const Leakage& state : cell.leakage) {
                            total += state.nanowatts;
                            largest = std::max(largest, state.nanowatts);
                        }
                        return figure(total / cell.leakage.size(), 4) + ", " + figure(largest, 4);
                    }});
    for (size_t i = 0; i < own.inputs.size(); ++i)
        rows.push_back({latch && own.inputs[i] == own.latches[0].enable
                             ? "energy of one write, through " + own.inputs[i] + ", a 1 and a 0 (fJ)"
                             : "energy from " + own.inputs[i] + ", output rise and fall (fJ)",
                        [&, i](const Cell& cell, const CellSpec& spec) {
                            return figure(1000 * energy_of(cell, spec.inputs[i], true), 2) + ", " +
                                   figure(1000 * energy_of(cell, spec.inputs[i], false), 2);
                        }});
    for (size_t i = 0; i < own.inputs.size(); ++i)
        rows.push_back({own.inputs[i] + " capacitance (fF)", [&, i](const Cell& cell, const CellSpec& spec) {
                            const InputPin& pin = input_named(cell, spec.inputs[i]);
                            return figure(500 * (pin.rise_capacitance + pin.fall_capacitance), 2);
                        }});

    std::ostringstream out;
    out << "# " << cell_name << " beside " << peer.name << "\n\n";
    out << "This file is generated by `" << command << "` at commit " << commit << ". Both cells were extracted by "
        << "`signoff extract` and characterised together by `tavel peer`, with the method and the limits of "
        << "`make lib` (" << counts.transients << " transients";
    if (counts.bisections) out << ", " << counts.bisections << " bisections";
    out << ", " << figure(counts.ngspice_seconds, 1) << " ngspice core-seconds). " << peer.name
        << "'s function is read from peers/" << peer.name << "/" << peer.name << ".v, and its pins are named by "
        << cell_name << "'s in the same order. Delays are the largest over a pin's timing groups at index_1["
        << delay_point.slew << "] and index_2[" << delay_point.load << "] of the kit's delay grid, and so is the "
        << "energy, the internal energy of the output edge that the pin causes.";
    if (latch)
        out << " Constraints are at index_1[" << constraint_point.slew << "] and index_2[" << constraint_point.load
            << "] of the kit's constraint grid and the pulse width at index_1[" << constraint_point.slew
            << "], from bisections on the latch's failure to store, to "
            << figure(options.method.bisection_tolerance_ps, 1) << " ps.";
    out << "\n\n| figure |";
    for (const CornerSetup& corner : corners) out << " " << cell_name << " " << corner.name << " | " << peer.name << " " << corner.name << " |";
    out << "\n|---|";
    for (size_t c = 0; c < corners.size(); ++c) out << "---|---|";
    out << "\n";
    for (const Row& row : rows) {
        out << "| " << row.name << " |";
        for (size_t c = 0; c < corners.size(); ++c)
            for (int k = 0; k < 2; ++k) out << " " << row.value(libraries[c][k], spec_of(k)) << " |";
        out << "\n";
    }

    // Set the kit's own tables of the peer beside ours
    auto kit_entry = [&](size_t c, const std::string& pin, const std::string& related, const std::string& type,
                         const std::string& table, GridPoint point) {
        const Group* cell = kits[c].child("cell", peer.name);
        const Group* pin_group = cell ? cell->child("pin", pin) : nullptr;
        if (!pin_group) throw Error("peer report: the kit has no pin " + pin + " of " + peer.name);
        double largest = -INFINITY;
        for (const Group* timing : pin_group->children("timing")) {
            auto r = timing->simple.find("related_pin");
            auto k = timing->simple.find("timing_type");
            if (r == timing->simple.end() || r->second != related) continue;
            if (!type.empty() && (k == timing->simple.end() ? std::string("combinational") : k->second) != type)
                continue;
            std::vector<const Group*> found = timing->children(table);
            if (found.empty()) continue;
            Table values = read_table(*found.front());
            largest = std::max(largest, values.index_2.empty() ? values.values.at(0).at(point.slew)
                                                              : values.values.at(point.slew).at(point.load));
        }
        if (!std::isfinite(largest))
            throw Error("peer report: the kit has no " + type + " " + table + " of " + pin + " from " + related);
        return largest;
    };
    struct KitRow {
        std::string name, pin, related, type, table;
        GridPoint point;
        std::function<double(const Cell&)> ours;
        bool delay;
    };
    std::vector<KitRow> kit_rows;
    const std::string output = peer.outputs[0].first;
    for (size_t i = 0; i < peer.inputs.size(); ++i)
        for (bool rise : {true, false}) {
            const std::string pin = peer.inputs[i];
            kit_rows.push_back({pin + " to " + output + (rise ? " rise" : " fall") + " (ps)", output, pin, "",
                                rise ? "cell_rise" : "cell_fall", delay_point,
                                [&, pin, rise](const Cell& cell) { return arc_of(cell, pin, rise); }, true});
        }
    if (latch) {
        const std::string data = peer.latches[0].data, enable = peer.latches[0].enable;
        auto constraint_of = [&](const std::string& prefix, bool rise) {
            return [&, prefix, rise](const Cell& cell) {
                const Constraint& found = constraint_named(input_named(cell, data), prefix);
                return table_at(rise ? found.rise : found.fall, constraint_point);
            };
        };
        for (const char* prefix : {"setup", "hold"})
            for (bool rise : {true, false})
                kit_rows.push_back({std::string(prefix) + ", data " + (rise ? "rising" : "falling") + " (ps)", data,
                                    enable, std::string(prefix) + "_falling",
                                    rise ? "rise_constraint" : "fall_constraint", constraint_point,
                                    constraint_of(prefix, rise), false});
        kit_rows.push_back({"least enable pulse (ps)", enable, enable, "min_pulse_width", "rise_constraint",
                            constraint_point,
                            [&, enable](const Cell& cell) {
                                return input_named(cell, enable).pulse_widths.at(0).width.values.at(0).at(
                                    constraint_point.slew);
                            },
                            false});
    }
    out << "\nThe kit's own Liberty gives " << peer.name << " at the same points:\n\n";
    out << "| figure |";
    for (const CornerSetup& corner : corners) out << " kit " << corner.name << " | tavel " << corner.name << " |";
    out << "\n|---|";
    for (size_t c = 0; c < corners.size(); ++c) out << "---|---|";
    out << "\n";
    for (const KitRow& row : kit_rows) {
        out << "| " << row.name << " |";
        for (size_t c = 0; c < corners.size(); ++c)
            out << " " << figure(1000 * kit_entry(c, row.pin, row.related, row.type, row.table, row.point), 1)
                << " | " << figure(1000 * row.ours(libraries[c][1]), 1) << " |";
        out << "\n";
    }
    for (size_t c = 0; c < corners.size(); ++c) {
        double largest = 0;
        for (const KitRow& row : kit_rows) {
            if (!row.delay) continue;
            double kit = kit_entry(c, row.pin, row.related, row.type, row.table, row.point);
            largest = std::max(largest, std::fabs(row.ours(libraries[c][1]) / kit - 1));
        }
        out << (c ? " " : "\n") << "At " << corners[c].name << " tavel's delays of " << peer.name
            << " are within " << figure(100 * largest, 1) << " % of the kit's.";
    }
    if (latch)
        out << " The kit's Liberty gives its setup and hold a violation_delay_degrade_pct of 10, where tavel takes "
            << "them at the failure to store, so the two differ by more than the delays do.";
    out << "\n\n";

    // Name the grid points
    for (size_t c = 0; c < corners.size(); ++c) {
        const Table grid = kit_grid(kits[c], peer.name, output);
        out << "At " << corners[c].name << " the delay point is an input transition of "
            << figure(grid.index_1.at(delay_point.slew), 4) << " ns and a load of "
            << figure(grid.index_2.at(delay_point.load), 4) << " pF";
        if (latch) {
            const Constraint& setup_of = constraint_named(input_named(libraries[c][0], own.latches[0].data), "setup");
            out << ", and the constraint point has both transitions at "
                << figure(setup_of.rise.index_1.at(constraint_point.slew), 2) << " ns";
        }
        out << ".\n";
    }
    write_text(report, out.str());
    progress << "peer: wrote " << report << std::endl;
}

}  // namespace tavel::lib
