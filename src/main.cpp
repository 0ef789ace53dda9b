// tavel command line
#include <algorithm>
#include <chrono>
#include <filesystem>
#include <cstdlib>
#include <thread>
#include <cstring>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "core/error.h"
#include "layout/generate.h"
#include "layout/kit_lef.h"
#include "layout/widths.h"
#include "netlist/cdl.h"
#include "netlist/cell_config.h"
#include "char/library.h"

namespace {

int usage() {
    std::cerr << "usage: tavel gen CELL [--cells DIR] [--out DIR]\n"
                 "       tavel widths CELL --table FILE [--cells DIR] [--out DIR]\n"
                 "       tavel bench CELL... --magic COMMAND [--cells DIR] [--out DIR] [--report FILE --command TEXT --commit ID]\n"
                 "       tavel char CELL... --transients N --job-transients N [--cells DIR] [--out DIR] [--limits FILE]\n"
                 "                  [--config FILE] [--jobs N] [--method ci|first|reference]\n"
                 "       tavel charref CELL --library CELL [--library CELL...] --corner NAME --transients N\n"
                 "                  --job-transients N --report FILE --command TEXT --commit REV [--jobs N]\n"
                 "       tavel stepcheck CELL [--cells DIR] [--out DIR] [--limits FILE] [--config FILE]\n"
                 "       tavel peer CELL --transients N --job-transients N --report FILE --command TEXT --commit REV\n"
                 "                  [--jobs N]\n";
    return 2;
}

std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

// A positive count given on the command line
int count_argument(const std::string& option, const std::string& text) {
    size_t used = 0;
    int value = 0;
    try {
        value = std::stoi(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (text.empty() || used != text.size() || value < 1)
        throw tavel::Error(option + " needs a count of 1 or more, found '" + text + "'");
    return value;
}

constexpr double kSiteUm = 0.46;
constexpr double kGenerateBudget = 480.0;  // generate stages, core-seconds on 2 cores
constexpr double kHeightUm = 2.72;

// Run Magic's GDS and LEF step on a benchmarked cell and return its seconds
double magic_step(const std::string& magic, const std::string& cell, const std::string& out_dir) {
    namespace fs = std::filesystem;
    for (const char* folder : {"gds", "lef", "log"}) fs::create_directories(fs::path(out_dir) / folder);
    const std::string log = (fs::path(out_dir) / "log" / ("magic_" + cell + ".log")).string();

    // Clear the views of an earlier run so that a stale file never passes
    for (const char* view : {"gds", "lef"}) fs::remove(fs::path(out_dir) / view / (cell + "." + view));
    const std::string line = "DIR='" + out_dir + "' CELL='" + cell + "' " + magic + " scripts/magic/gds_lef.tcl > '" +
                             log + "' 2>&1";
    auto start = std::chrono::steady_clock::now();
    int status = std::system(line.c_str());
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    if (status != 0) throw tavel::Error(cell + ": Magic's GDS and LEF step exited with " + std::to_string(status) + ", see " + log);
    for (const char* view : {"gds", "lef"}) {
        fs::path file = fs::path(out_dir) / view / (cell + "." + view);
        if (!fs::exists(file) || fs::file_size(file) == 0)
            throw tavel::Error(cell + ": Magic wrote no " + file.string() + ", see " + log);
    }
    return seconds;
}

// Generate each cell once, run Magic's GDS and LEF step after it, and print the
// figures and the library's total for CI's two generations
int bench(const std::vector<std::string>& cells, const std::string& cells_dir, const std::string& out_dir,
          const std::string& report_path, const std::string& command, const std::string& commit,
          const std::string& magic) {
    if (magic.empty()) throw tavel::Error("bench needs --magic with the Magic command line");
    std::vector<std::string> size_rows, placement_rows, routing_rows, time_rows, failures;
    int failed = 0;
    double generation_total = 0.0, magic_total = 0.0;
    for (const auto& cell : cells) {
        tavel::GenerateReport report;
        tavel::MacroSize peer;
        double magic_seconds = 0.0;
        try {
            report = tavel::generate_cell(cells_dir, cell, out_dir);
            if (report.peer.empty()) throw tavel::Error(cell + ": its toml names no kit peer");
            peer = tavel::macro_size(tavel::kit_lef_path(), report.peer);
            magic_seconds = magic_step(magic, cell, out_dir);
        } catch (const tavel::Error& error) {
            std::cout << "bench " << cell << ": failed: " << error.what() << std::endl;
            failures.push_back("- " + cell + " was not generated: " + error.what());
            ++failed;
            continue;
        }
        const auto& routing = report.routing;
        const auto& objective = report.placement.objective;
        double total = report.placement_seconds + report.build_seconds + report.routing_seconds + report.write_seconds;
        generation_total += total;
        magic_total += magic_seconds;
        double candidate_seconds = routing.generation_seconds;
        std::cout << "bench " << cell << ": placement " << fixed(report.placement_seconds, 2) << " s (deterministic time "
                  << fixed(report.placement.deterministic_time, 2) << "), candidates " << fixed(candidate_seconds, 2)
                  << " s in " << routing.searches << " searches, selection " << fixed(routing.selection_seconds, 2)
                  << " s in " << routing.selection_calls << " z3 calls, " << routing.rounds << " rounds, "
                  << report.sites << " sites, met1 cost " << report.met1_cost << ", wire cost " << report.wire_cost
                  << ", total " << fixed(total, 2) << " s, Magic " << fixed(magic_seconds, 2) << " s" << std::endl;

        // Size beside the peer
        int peer_sites = peer.width_nm / 460;
        std::ostringstream size;
        size << "| " << cell << " | " << report.sites << " | " << fixed(report.sites * kSiteUm * kHeightUm, 2) << " | "
             << report.peer << " | " << peer_sites << " | "
             << fixed(peer.width_nm / 1000.0 * peer.height_nm / 1000.0, 2) << " |";
        size_rows.push_back(size.str());

        // Placement objective and its work
        std::ostringstream placement;
        placement << "| " << cell << " | " << report.placement.method << " | " << objective.sites << " | "
                  << objective.density << " | " << objective.span << " | "
                  << fixed(report.placement.deterministic_time, 2) << " of " << fixed(report.deterministic_time_limit, 0)
                  << " |";
        placement_rows.push_back(placement.str());

        // Routing figures against the toml
        std::ostringstream route;
        route << "| " << cell << " | " << report.met1_cost << " of " << report.limits.met1_target << " | "
              << fixed(report.met1_length_nm / 1000.0, 2) << " | " << report.wire_cost << " of "
              << report.limits.wire_target << " | " << routing.rounds << " of " << report.limits.rounds << " | "
              << routing.candidates << " | " << routing.union_objects << " | " << routing.selection_calls << " | "
              << routing.rlimit_most << " of " << report.limits.rlimit << " |";
        routing_rows.push_back(route.str());

        // Seconds on one core
        std::ostringstream time;
        time << "| " << cell << " | " << fixed(report.placement_seconds, 2) << " | " << fixed(candidate_seconds, 2)
             << " | " << fixed(routing.selection_seconds, 2) << " | " << fixed(total, 2) << " | "
             << fixed(magic_seconds, 2) << " |";
        time_rows.push_back(time.str());
    }

    // Total of CI's generate stages: two generations and one Magic step a cell
    const double stage_total = 2.0 * generation_total + magic_total;
    std::ostringstream budget;
    budget << "bench: library total " << fixed(stage_total, 1) << " core-seconds for two generations of "
           << cells.size() - failed << " cells (" << fixed(generation_total, 1) << " s each) and one Magic step ("
           << fixed(magic_total, 1) << " s), against the generate stages' " << fixed(kGenerateBudget, 0)
           << " core-seconds" << (failed ? ", with failed cells left out" : "");
    std::cout << budget.str() << std::endl;
    if (report_path.empty()) return failed ? 1 : 0;

    // Write the report
    std::ofstream out(report_path);
    if (!out) throw tavel::Error(report_path + ": cannot write");
    auto table = [&](const std::string& heading, const std::string& text, const std::string& header,
                     const std::vector<std::string>& rows) {
        out << "## " << heading << "\n\n" << text << "\n\n" << header << "\n|";
        for (size_t k = 1; k < std::count(header.begin(), header.end(), '|'); ++k) out << "---|";
        out << "\n";
        for (const auto& row : rows) out << row << "\n";
        out << "\n";
    };
    out << "# Generator benchmark\n\n"
        << "This file is generated by `" << command << "` at commit " << commit
        << ". Each cell was generated once, on one core, and the seconds are wall time on the machine that ran it.\n\n";
    for (const auto& failure : failures) out << failure << "\n";
    if (!failures.empty()) out << "\n";
    table("Size", "Area is the cell's width times the 2.72 um row height. The kit peer's size is read from the kit's LEF.",
          "| cell | sites | area (um2) | kit peer | peer sites | peer area (um2) |", size_rows);
    table("Placement", "The objective is lexicographic: sites, then channel density (most nets across one column "
                       "boundary), then total net span in half columns. The deterministic time is CP-SAT's, summed over "
                       "the placement groups, against the toml's limit.",
          "| cell | method | sites | channel density | net span | deterministic time |", placement_rows);
    table("Routing", "Met1 and wire costs are the generator's units, each within the target in the cell's toml and not "
                     "least. Met1 length sums the centre lines of the chosen met1 segments. Rounds and rlimit are given "
                     "against their limits.",
          "| cell | met1 cost | met1 length (um) | wire cost | rounds | candidates | union objects | z3 calls | "
          "largest rlimit |",
          routing_rows);
    table("Time on one core", "Candidates covers the first searches and the negotiation. Magic is the GDS and LEF "
                              "step that CI runs once after the first generation.",
          "| cell | placement (s) | candidates (s) | selection (s) | total (s) | Magic (s) |", time_rows);
    out << "## Generate stages\n\nCI generates every cell twice, the second time to hold the layout byte-identical, "
           "and runs Magic once a cell. The generate stages have "
        << fixed(kGenerateBudget, 0) << " core-seconds on 2 cores.\n\n"
        << "| cells | two generations (s) | Magic (s) | total (core-seconds) | budget (core-seconds) |\n"
        << "|---|---|---|---|---|\n"
        << "| " << cells.size() - failed << " | " << fixed(2.0 * generation_total, 1) << " | " << fixed(magic_total, 1)
        << " | " << fixed(stage_total, 1) << " | " << fixed(kGenerateBudget, 0) << " |\n\n";
    if (!out) throw tavel::Error(report_path + ": write failed");
    return failed ? 1 : 0;
}

// Generate one cell at every corner of its sizing range and write the rows
// of a Markdown table; a corner that does not route is a row, not a failure
int widths(const std::string& cell, const std::string& cells_dir, const std::string& out_dir,
           const std::string& table_path) {
    namespace fs = std::filesystem;
    fs::path folder = fs::path(cells_dir) / cell;
    tavel::Netlist netlist = tavel::read_cdl((folder / (cell + ".cdl")).string());
    tavel::CellConfig config = tavel::read_cell_config((folder / (cell + ".toml")).string());
    std::vector<tavel::WidthCorner> corners = tavel::width_corners(netlist.find(cell), config);
    const tavel::GroupWidths& committed = corners.front().widths;

    std::vector<std::string> rows;
    std::vector<std::pair<tavel::GroupWidths, std::string>> done;
    for (size_t k = 0; k < corners.size(); ++k) {
        const auto& corner = corners[k];
        std::string widths_text = tavel::describe_widths(corner.widths, committed);
        auto earlier = std::find_if(done.begin(), done.end(), [&](const auto& d) { return d.first == corner.widths; });
        if (earlier != done.end()) {
            std::cout << "widths " << cell << ": " << corner.name << " has the widths of " << earlier->second
                      << std::endl;
            rows.push_back("| " + cell + " | " + corner.name + " | " + widths_text + " | same widths as " + earlier->second +
                           " | | | | |");
            continue;
        }
        done.push_back({corner.widths, corner.name});
        std::cout << "widths " << cell << ": corner " << k + 1 << " of " << corners.size() << ", " << corner.name
                  << " (" << widths_text << ")" << std::endl;
        auto start = std::chrono::steady_clock::now();
        std::ostringstream row;
        row << "| " << cell << " | " << corner.name << " | " << widths_text << " | ";
        try {
            std::string out = (fs::path(out_dir) / cell / std::to_string(k)).string();
            tavel::GenerateReport report = tavel::generate_cell(cells_dir, cell, out, corner.widths, true);
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            row << "routed | " << report.sites << " | " << report.met1_cost << " | " << report.wire_cost << " | "
                << fixed(seconds, 1) << " |";
        } catch (const tavel::Error& error) {
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::string reason = error.what();
            auto cut = reason.find("; attempt");
            if (cut != std::string::npos) reason.resize(cut);
            std::replace(reason.begin(), reason.end(), '|', '/');
            row << "failed: " << reason << " | | | | " << fixed(seconds, 1) << " |";
        }
        std::cout << "widths " << cell << ": " << row.str() << std::endl;
        rows.push_back(row.str());
    }

    std::ofstream table(table_path);
    if (!table) throw tavel::Error(table_path + ": cannot write");
    for (const auto& row : rows) table << row << "\n";
    if (!table) throw tavel::Error(table_path + ": write failed");
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) return usage();
    std::string command = argv[1];
    std::vector<std::string> cells;
    std::string cells_dir = "cells", out_dir = "build", report, command_text, commit, magic;
    std::string table;
    std::string limits = "signoff/tavel.limits.toml", config = "signoff/tavel.toml", transients, job_transients, jobs,
                corner = "tt", method = "ci";
    std::vector<std::string> library_cells;
    for (int i = 2; i < argc; ++i) {
        auto value = [&](std::string& target) {
            if (i + 1 >= argc) return false;
            target = argv[++i];
            return true;
        };
        bool ok = true;
        if (!std::strcmp(argv[i], "--cells")) ok = value(cells_dir);
        else if (!std::strcmp(argv[i], "--out")) ok = value(out_dir);
        else if (!std::strcmp(argv[i], "--report")) ok = value(report);
        else if (!std::strcmp(argv[i], "--table")) ok = value(table);
        else if (!std::strcmp(argv[i], "--command")) ok = value(command_text);
        else if (!std::strcmp(argv[i], "--commit")) ok = value(commit);
        else if (!std::strcmp(argv[i], "--magic")) ok = value(magic);
        else if (!std::strcmp(argv[i], "--limits")) ok = value(limits);
        else if (!std::strcmp(argv[i], "--transients")) ok = value(transients);
        else if (!std::strcmp(argv[i], "--job-transients")) ok = value(job_transients);
        else if (!std::strcmp(argv[i], "--config")) ok = value(config);
        else if (!std::strcmp(argv[i], "--corner")) ok = value(corner);
        else if (!std::strcmp(argv[i], "--method")) ok = value(method);
        else if (!std::strcmp(argv[i], "--library")) {
            std::string name;
            ok = value(name);
            library_cells.push_back(name);
        }
        else if (!std::strcmp(argv[i], "--jobs")) ok = value(jobs);
        else if (argv[i][0] == '-') return usage();
        else cells.push_back(argv[i]);
        if (!ok) return usage();
    }
    if (cells.empty()) return usage();
    if (!report.empty() && (command_text.empty() || commit.empty())) return usage();

    try {
        if (command == "gen" && cells.size() == 1) {
            tavel::generate_cell(cells_dir, cells[0], out_dir);
            return 0;
        }
        if (command == "widths" && cells.size() == 1) {
            if (table.empty()) return usage();
            return widths(cells[0], cells_dir, out_dir, table);
        }
        if (command == "bench") return bench(cells, cells_dir, out_dir, report, command_text, commit, magic);
        // Set up characterisation from the arguments
        auto library_setup = [&](const std::vector<std::string>& library, bool counted) {
            tavel::lib::LibrarySetup setup;
            setup.cells = library;
            setup.cells_dir = cells_dir;
            setup.build_dir = out_dir;
            setup.limits = limits;
            setup.signoff_config = config;
            const char* root = std::getenv("PDK_ROOT");
            if (root && *root) setup.pdk_root = root;
            if (!counted) return setup;
            setup.transient_limit = count_argument("--transients", transients);
            setup.job_transients = count_argument("--job-transients", job_transients);
            setup.cores = jobs.empty() ? (int)std::max(1u, std::thread::hardware_concurrency())
                                       : count_argument("--jobs", jobs);
            return setup;
        };
        if (command == "stepcheck" && cells.size() == 1) {
            tavel::lib::step_check(library_setup({}, false), cells[0], std::cout);
            return 0;
        }
        if (command == "charref" && cells.size() == 1) {
            if (report.empty()) return usage();
            tavel::lib::reference_report(library_setup(library_cells, true), cells[0], corner, report, command_text,
                                         commit, std::cout);
            return 0;
        }
        if (command == "peer" && cells.size() == 1) {
            if (report.empty()) return usage();
            tavel::lib::peer_report(library_setup({}, true), cells[0], "peers", report, command_text, commit,
                                     std::cout);
            return 0;
        }
        if (command == "char") {
            tavel::lib::LibrarySetup setup = library_setup(cells, true);
            if (method == "reference")
                setup.method = tavel::lib::reference_method();
            else if (method == "first")
                setup.method = tavel::lib::first_method();
            else if (method != "ci")
                return usage();
            tavel::lib::build_library(setup, std::cout);
            return 0;
        }
        return usage();
    } catch (const tavel::Error& error) {
        std::cerr << "tavel: " << error.what() << "\n";
        return 1;
    }
}
