// Cell generation
#include "layout/generate.h"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "core/error.h"
#include "layout/builder.h"
#include "layout/mag_writer.h"
#include "netlist/cdl.h"

namespace tavel {

GenerateReport generate_cell(const std::string& cells_dir, const std::string& cell, const std::string& out_dir) {
    namespace fs = std::filesystem;
    fs::path folder = fs::path(cells_dir) / cell;
    Netlist netlist = read_cdl((folder / (cell + ".cdl")).string());
    const Subckt& subckt = netlist.find(cell);
    CellConfig config = read_cell_config((folder / (cell + ".toml")).string());
    if (config.cell != cell) throw Error(config.file + ": cell = \"" + config.cell + "\" in the folder of " + cell);

    GenerateReport report;
    report.cell = cell;
    report.rlimit = config.limits.routing_rlimit;
    report.deterministic_time_limit = config.limits.placement_deterministic_time;

    // Place
    PlaceProblem problem = make_problem(subckt);
    PlaceLimits limits;
    limits.max_deterministic_time = config.limits.placement_deterministic_time;
    if (config.placement_groups.empty()) {
        report.placement = place_cpsat(problem, limits);
    } else {
        std::vector<std::vector<std::string>> groups;
        for (const auto& group : config.placement_groups) groups.push_back(group.devices);
        report.placement = place_grouped(problem, group_units(problem, subckt, groups), limits);
    }
    std::cout << cell << ": placed " << problem.units.size() << " units in "
              << report.placement.columns.size() << " columns, " << report.placement.objective.sites
              << " sites, density " << report.placement.objective.density << ", span "
              << report.placement.objective.span << ", deterministic time " << report.placement.deterministic_time
              << " of " << limits.max_deterministic_time << std::endl;

    // Route in li1, then one site wider, then with met1 at each width; only unsat moves on
    struct Attempt {
        int extra;
        bool met1;
    };
    std::vector<Attempt> attempts = {{0, false}};
    if (config.limits.max_widen_sites > 0) attempts.push_back({config.limits.max_widen_sites, false});
    if (config.limits.allow_met1) {
        attempts.push_back({0, true});
        if (config.limits.max_widen_sites > 0) attempts.push_back({config.limits.max_widen_sites, true});
    }

    for (size_t a = 0; a < attempts.size(); ++a) {
        CellLayout layout = build_layout(subckt, config, problem, report.placement, attempts[a].extra, attempts[a].met1);
        std::ostringstream line;
        line << "+" << attempts[a].extra << " sites, " << (attempts[a].met1 ? "li1 and met1" : "li1 only") << ", "
             << layout.route.objects.size() << " objects";
        std::cout << cell << ": routing " << line.str() << std::endl;
        layout.route.progress = &std::cout;
        try {
            route::Solution solution = route::solve(layout.route, layout.widest_channel);
            report.rlimit_used += solution.rlimit_used;
            auto proof = [](bool least) { return least ? " (proven least)" : " (not proven least)"; };
            line << ": routed, met1 cost " << solution.met1_cost << proof(solution.met1_least) << ", wire cost "
                 << solution.wire_cost << proof(solution.wire_least) << ", rlimit used " << solution.rlimit_used
                 << " of " << layout.route.rlimit;
            report.attempts.push_back(line.str());
            std::cout << cell << ": " << report.attempts.back() << std::endl;

            report.sites = layout.width / 460;
            report.width_nm = layout.width;
            report.met1_cost = solution.met1_cost;
            report.wire_cost = solution.wire_cost;
            report.met1_used = solution.met1_cost > 0;

            fs::create_directories(fs::path(out_dir) / "mag");
            fs::path mag = fs::path(out_dir) / "mag" / (cell + ".mag");
            std::ofstream file(mag);
            if (!file) throw Error(mag.string() + ": cannot write");
            file << write_mag(layout, solution);
            if (!file) throw Error(mag.string() + ": write failed");
            std::cout << cell << ": wrote " << mag.string() << std::endl;
            return report;
        } catch (const route::Unsat& unsat) {
            report.rlimit_used += unsat.rlimit_used;
            line << ": unsat, rlimit used " << unsat.rlimit_used;
            report.attempts.push_back(line.str());
            std::cout << cell << ": " << report.attempts.back() << std::endl;
            if (a + 1 == attempts.size()) throw;
        }
    }
    throw Error(cell + ": no routing attempt was made");
}

}  // namespace tavel
