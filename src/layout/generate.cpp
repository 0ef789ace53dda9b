// Cell generation
#include "layout/generate.h"

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "core/error.h"
#include "layout/builder.h"
#include "layout/mag_writer.h"
#include "netlist/cdl.h"

namespace tavel {

namespace {

// Above any cost a cell can reach, so that no target call is made
constexpr int kNoCostTarget = 1000000;

double seconds_since(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

}  // namespace

void apply_group_widths(Subckt& subckt, const CellConfig& config, const GroupWidths& widths) {
    for (const auto& [name, width] : widths) {
        auto group = std::find_if(config.sizing_groups.begin(), config.sizing_groups.end(),
                                  [&](const SizingGroup& g) { return g.name == name; });
        if (group == config.sizing_groups.end())
            throw Error(config.file + ": " + subckt.name + " has no sizing group " + name);
        for (const auto& device_name : group->devices) {
            auto device = std::find_if(subckt.devices.begin(), subckt.devices.end(),
                                       [&](const Device& d) { return d.name == device_name; });
            if (device == subckt.devices.end())
                throw Error(config.file + ": sizing group " + name + " names " + device_name + ", which " +
                            subckt.name + " does not hold");
            if (width % 10 != 0)
                throw Error(config.file + ": " + subckt.name + " " + device_name + ": width " +
                            std::to_string(width) + " nm is off the 10 nm grid");
            device->fingers = finger_count(device->polarity, width, subckt.name + " " + device_name);
            device->width_nm = width;
        }
    }
}

GenerateReport generate_cell(const std::string& cells_dir, const std::string& cell, const std::string& out_dir,
                             const GroupWidths& widths, bool first_routing) {
    namespace fs = std::filesystem;
    fs::path folder = fs::path(cells_dir) / cell;
    Netlist netlist = read_cdl((folder / (cell + ".cdl")).string());
    Subckt subckt = netlist.find(cell);
    CellConfig config = read_cell_config((folder / (cell + ".toml")).string());
    if (config.cell != cell) throw Error(config.file + ": cell = \"" + config.cell + "\" in the folder of " + cell);
    apply_group_widths(subckt, config, widths);

    GenerateReport report;
    report.cell = cell;
    report.deterministic_time_limit = config.limits.placement_deterministic_time;
    report.extra_sites = config.limits.extra_sites;
    report.met1_allowed = config.limits.allow_met1;

    // Place
    auto start = std::chrono::steady_clock::now();
    PlaceProblem problem = make_problem(subckt);
    problem.pitch.break_column = config.limits.break_column;
    problem.pitch.narrow_signal = config.limits.narrow_signal;
    PlaceLimits limits;
    limits.max_deterministic_time = config.limits.placement_deterministic_time;
    if (config.placement_groups.empty()) {
        report.placement = place_cpsat(problem, limits);
    } else {
        std::vector<std::vector<std::string>> groups;
        for (const auto& group : config.placement_groups) groups.push_back(group.devices);
        report.placement = place_grouped(problem, group_units(problem, subckt, groups), limits);
    }
    report.placement_seconds = seconds_since(start);
    std::cout << cell << ": placed " << problem.units.size() << " units in "
              << report.placement.columns.size() << " columns, " << report.placement.objective.sites
              << " sites, density " << report.placement.objective.density << ", span "
              << report.placement.objective.span << ", deterministic time " << report.placement.deterministic_time
              << " of " << limits.max_deterministic_time << std::endl;

    // Build the routing problem of the toml's one attempt
    start = std::chrono::steady_clock::now();
    CellLayout layout = build_layout(subckt, config, problem, report.placement, config.limits.extra_sites,
                                     config.limits.allow_met1);
    if (first_routing) layout.route.limits.met1_target = layout.route.limits.wire_target = kNoCostTarget;
    report.build_seconds = seconds_since(start);
    report.objects = static_cast<int>(layout.route.objects.size());
    report.limits = layout.route.limits;
    std::ostringstream attempt;
    attempt << "+" << config.limits.extra_sites << " sites, " << (config.limits.allow_met1 ? "li1 and met1" : "li1 only")
            << ", " << layout.route.objects.size() << " objects, " << layout.route.limits.candidates
            << " candidates per net, " << layout.route.limits.rounds << " rounds, rlimit "
            << layout.route.limits.rlimit << " per z3 call";
    std::cout << cell << ": routing " << attempt.str() << std::endl;

    // Route; any failure names the attempt
    layout.route.progress = &std::cout;
    start = std::chrono::steady_clock::now();
    route::Solution solution;
    try {
        solution = route::solve(layout.route, layout.widest_channel);
    } catch (const Error& error) {
        throw Error(std::string(error.what()) + "; attempt " + attempt.str());
    }
    report.routing_seconds = seconds_since(start);
    report.routing = solution.statistics;
    report.sites = layout.width / 460;
    report.width_nm = layout.width;
    report.met1_cost = solution.met1_cost;
    report.wire_cost = solution.wire_cost;
    report.met1_used = solution.met1_cost > 0;
    report.peer = config.peer;

    // Sum the met1 segments; a segment spans two met1 nodes as wide as its width
    for (size_t o = 0; o < solution.net_of.size(); ++o) {
        if (solution.net_of[o] < 0) continue;
        const auto& shapes = layout.route.objects[o].shapes;
        if (shapes.size() != 1 || shapes[0].layer != route::Layer::Met1) continue;
        const route::Rect& r = shapes[0].rect;
        report.met1_length_nm += std::abs((r.x1 - r.x0) - (r.y1 - r.y0));
    }
    attempt << ": routed in " << solution.statistics.rounds << " rounds, met1 cost " << solution.met1_cost
            << " within " << layout.route.limits.met1_target << ", wire cost " << solution.wire_cost << " within "
            << layout.route.limits.wire_target << ", over the union of " << solution.statistics.candidates
            << " candidates";
    report.attempt = attempt.str();
    std::cout << cell << ": " << report.attempt << std::endl;
    std::cout << cell << ": routing took " << solution.statistics.generation_seconds << " s in "
              << solution.statistics.searches << " searches (" << solution.statistics.rejected << " trees rejected) and " << solution.statistics.selection_seconds
              << " s in " << solution.statistics.selection_calls << " z3 calls" << std::endl;

    // Write the layout
    start = std::chrono::steady_clock::now();
    fs::create_directories(fs::path(out_dir) / "mag");
    fs::path mag = fs::path(out_dir) / "mag" / (cell + ".mag");
    std::ofstream file(mag);
    if (!file) throw Error(mag.string() + ": cannot write");
    file << write_mag(layout, solution);
    if (!file) throw Error(mag.string() + ": write failed");
    report.write_seconds = seconds_since(start);
    std::cout << cell << ": wrote " << mag.string() << ", " << report.sites << " sites" << std::endl;
    return report;
}

}  // namespace tavel
