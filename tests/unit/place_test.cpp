// Placement tests
#include "core/error.h"
#include "netlist/cdl.h"
#include "place/problem.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using Catch::Matchers::ContainsSubstring;
using tavel::Column;
using tavel::Objective;
using tavel::Placement;
using tavel::PlaceProblem;
using tavel::Polarity;
using tavel::Slot;
using tavel::Unit;

namespace fs = std::filesystem;

namespace {

const fs::path kSourceDir = TAVEL_SOURCE_DIR;

PlaceProblem load_case(const std::string& name) {
    tavel::Netlist netlist = tavel::read_cdl((kSourceDir / "tests/cases/place" / name).string());
    REQUIRE(netlist.subckts.size() == 1);
    return tavel::make_problem(netlist.subckts[0]);
}

std::vector<fs::path> cdl_files(const fs::path& folder) {
    std::vector<fs::path> files;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.is_regular_file() && entry.path().extension() == ".cdl") files.push_back(entry.path());
    std::sort(files.begin(), files.end());
    return files;
}

std::string text(const Objective& objective) {
    std::ostringstream out;
    out << objective.sites << " sites, density " << objective.density << ", span " << objective.span;
    return out.str();
}

// Print columns as GATE[p n] with a quote on flipped units and | at wide boundaries
std::string text(const Placement& placement) {
    std::ostringstream out;
    for (std::size_t c = 0; c < placement.columns.size(); ++c) {
        const Column& column = placement.columns[c];
        auto slot = [](const Slot& s) {
            return s.unit < 0 ? std::string("-") : std::to_string(s.unit) + (s.flipped ? "'" : "");
        };
        out << column.gate << "[" << slot(column.p) << " " << slot(column.n) << "]";
        if (c + 1 < placement.columns.size()) out << (placement.wide[c] ? " | " : " ");
    }
    return out.str();
}

Unit make_unit(Polarity polarity, const std::string& gate, const std::string& source,
               const std::string& drain) {
    Unit unit;
    unit.polarity = polarity;
    unit.gate = gate;
    unit.source = source;
    unit.drain = drain;
    unit.width_nm = 420;
    return unit;
}

PlaceProblem make_units(const std::string& cell, std::vector<Unit> units) {
    PlaceProblem problem;
    problem.cell = cell;
    problem.supplies = {"VPWR", "VGND"};
    for (std::size_t u = 0; u < units.size(); ++u) units[u].device = static_cast<int>(u);
    problem.units = std::move(units);
    return problem;
}

Column column(const std::string& gate, int p, bool p_flipped, int n, bool n_flipped) {
    Column result;
    result.gate = gate;
    result.p = {p, p_flipped};
    result.n = {n, n_flipped};
    return result;
}

bool same_placement(const Placement& a, const Placement& b) {
    if (a.columns.size() != b.columns.size()) return false;
    for (std::size_t c = 0; c < a.columns.size(); ++c) {
        const Column& x = a.columns[c];
        const Column& y = b.columns[c];
        if (x.gate != y.gate || x.p.unit != y.p.unit || x.p.flipped != y.p.flipped ||
            x.n.unit != y.n.unit || x.n.flipped != y.n.flipped)
            return false;
    }
    return a.wide == b.wide && a.objective == b.objective &&
           a.deterministic_time == b.deterministic_time && a.method == b.method;
}

// Every pair of pitch choices a toml can make
const std::vector<tavel::PitchRules> kPitchChoices = {{true, false}, {true, true}, {false, false}, {false, true}};

std::string text(const tavel::PitchRules& pitch) {
    return std::string(pitch.break_column ? "break column" : "no break column") +
           (pitch.narrow_signal ? ", narrow signal" : "");
}

// Column of a unit in a placement
int column_of(const Placement& placement, int unit) {
    for (std::size_t c = 0; c < placement.columns.size(); ++c)
        if (placement.columns[c].p.unit == unit || placement.columns[c].n.unit == unit) return static_cast<int>(c);
    return -1;
}

// Solve one problem both ways and hold the objectives equal
void compare_placers(const PlaceProblem& problem, const std::string& label) {
    const Placement exact = tavel::place_cpsat(problem, tavel::PlaceLimits{});
    const Placement brute = tavel::place_brute(problem);
    std::cout << "  " << label << " (" << text(problem.pitch) << "): " << problem.units.size() << " units\n"
              << "    cp-sat      " << text(exact.objective) << "  " << text(exact)
              << "  (deterministic time " << exact.deterministic_time << ")\n"
              << "    brute force " << text(brute.objective) << "  " << text(brute) << "\n";
    CHECK(exact.method == "cp-sat");
    CHECK(brute.method == "brute force");
    CHECK(exact.objective == brute.objective);

    std::vector<bool> wide;
    CHECK(tavel::evaluate(problem, exact.columns, wide) == exact.objective);
    CHECK(wide == exact.wide);
    CHECK(tavel::narrow_boundaries(problem, exact.columns, wide) == exact.narrow);

    // The mirror is excluded: the first unit lies left of the first unit of another gate
    for (std::size_t u = 1; u < problem.units.size(); ++u) {
        if (problem.units[u].gate == problem.units[0].gate) continue;
        CHECK(column_of(exact, 0) < column_of(exact, static_cast<int>(u)));
        break;
    }
}

// Hold CP-SAT to brute force under every pitch choice
void compare_choices(PlaceProblem problem, const std::string& label) {
    for (const tavel::PitchRules& pitch : kPitchChoices) {
        problem.pitch = pitch;
        compare_placers(problem, label);
    }
}

std::string refusal(const std::function<void()>& action) {
    try {
        action();
    } catch (const tavel::Error& error) {
        std::cout << "    refused: " << error.what() << "\n";
        return error.what();
    }
    FAIL("the input was accepted");
    return {};
}

// Two-input NAND units: 0 and 1 pull Y up, 2 and 3 form the series stack through mid
PlaceProblem nand2_units() {
    return make_units("example_nand2", {make_unit(Polarity::P, "A", "VPWR", "Y"),
                                        make_unit(Polarity::P, "B", "VPWR", "Y"),
                                        make_unit(Polarity::N, "A", "mid", "Y"),
                                        make_unit(Polarity::N, "B", "VGND", "mid")});
}

// Three gates with no nfet under B
PlaceProblem gap_units() {
    return make_units("example_gap", {make_unit(Polarity::P, "A", "VPWR", "Y"),
                                      make_unit(Polarity::P, "B", "Y", "VPWR"),
                                      make_unit(Polarity::P, "C", "VPWR", "Z"),
                                      make_unit(Polarity::N, "A", "VGND", "Z"),
                                      make_unit(Polarity::N, "C", "VGND", "Y")});
}

}  // namespace

TEST_CASE("CP-SAT matches brute force on the placement cases", "[place]") {
    std::cout << "place: CP-SAT objective against brute force on tests/cases/place\n";
    const std::vector<fs::path> files = cdl_files(kSourceDir / "tests/cases/place");
    REQUIRE(files.size() >= 12);
    for (const fs::path& file : files) {
        tavel::Netlist netlist = tavel::read_cdl(file.string());
        REQUIRE(!netlist.subckts.empty());
        for (const tavel::Subckt& subckt : netlist.subckts)
            compare_choices(tavel::make_problem(subckt), file.filename().string() + " " + subckt.name);
    }
    std::cout << "  checked " << files.size() << " case files\n";
}

TEST_CASE("CP-SAT matches brute force on small library cells", "[place]") {
    std::cout << "place: CP-SAT objective against brute force on cells/*/*.cdl up to 8 units\n";
    const fs::path cells = kSourceDir / "cells";
    REQUIRE(fs::is_directory(cells));
    int read = 0;
    int checked = 0;
    for (const auto& folder : fs::directory_iterator(cells)) {
        if (!folder.is_directory()) continue;
        for (const fs::path& file : cdl_files(folder.path())) {
            tavel::Netlist netlist = tavel::read_cdl(file.string());
            for (const tavel::Subckt& subckt : netlist.subckts) {
                ++read;
                const PlaceProblem problem = tavel::make_problem(subckt);
                if (problem.units.size() > 8) {
                    std::cout << "  " << subckt.name << ": " << problem.units.size()
                              << " units, past brute force\n";
                    continue;
                }
                compare_choices(problem, subckt.name);
                ++checked;
            }
        }
    }
    std::cout << "  checked " << checked << " of " << read << " library subckts\n";
}

TEST_CASE("grouped placement joins its groups in the best order and facing", "[place]") {
    std::cout << "place: pairing.cdl placed as two one-inverter groups\n";
    tavel::Netlist netlist = tavel::read_cdl((kSourceDir / "tests/cases/place/pairing.cdl").string());
    const tavel::Subckt& subckt = netlist.subckts.at(0);
    const PlaceProblem problem = tavel::make_problem(subckt);
    const Placement whole = tavel::place_cpsat(problem, tavel::PlaceLimits{});

    // Either listing order joins Y1 and Y2 at the ends with the supplies shared
    for (const auto& groups : {std::vector<std::vector<std::string>>{{"MP0", "MN1"}, {"MP1", "MN0"}},
                               std::vector<std::vector<std::string>>{{"MP1", "MN0"}, {"MP0", "MN1"}}}) {
        const Placement joined =
            tavel::place_grouped(problem, tavel::group_units(problem, subckt, groups), tavel::PlaceLimits{});
        std::cout << "  " << groups[0][0] << " first: " << text(joined.objective) << "  " << text(joined) << "\n";
        CHECK(joined.method == "cp-sat by group");
        CHECK(joined.objective == whole.objective);
        CHECK(joined.objective == Objective{4, 1, 2});
        CHECK(joined.narrow == std::vector<bool>{true});
        std::vector<bool> wide;
        CHECK(tavel::evaluate(problem, joined.columns, wide) == joined.objective);
    }

    // A group that splits a NAND's columns keeps its own flips, so the join can
    // only match the whole cell's optimum or fall behind it
    tavel::Netlist nand = tavel::read_cdl((kSourceDir / "tests/cases/place/nand2.cdl").string());
    const tavel::Subckt& nand2 = nand.subckts.at(0);
    const PlaceProblem nand_problem = tavel::make_problem(nand2);
    const Placement nand_whole = tavel::place_cpsat(nand_problem, tavel::PlaceLimits{});
    const Placement nand_joined = tavel::place_grouped(
        nand_problem, tavel::group_units(nand_problem, nand2, {{"MP0", "MN0"}, {"MP1", "MN1"}}),
        tavel::PlaceLimits{});
    std::cout << "  nand2 whole: " << text(nand_whole.objective) << ", by column: " << text(nand_joined.objective)
              << "\n";
    CHECK_FALSE(nand_joined.objective < nand_whole.objective);

    // Every device goes in exactly one known group
    CHECK_THAT(refusal([&] { tavel::group_units(problem, subckt, {{"MP0", "MN1"}, {"MP1"}}); }),
               ContainsSubstring("MN0 is in no group"));
    CHECK_THAT(refusal([&] { tavel::group_units(problem, subckt, {{"MP0", "MN1", "MN0"}, {"MP1", "MN0"}}); }),
               ContainsSubstring("MN0 is in two groups"));
    CHECK_THAT(refusal([&] { tavel::group_units(problem, subckt, {{"MP0", "MN1", "MX9"}, {"MP1", "MN0"}}); }),
               ContainsSubstring("no device MX9"));
    CHECK_THAT(refusal([&] { tavel::place_grouped(problem, {{0}, {1}, {2}, {3}, {}}, tavel::PlaceLimits{}); }),
               ContainsSubstring("5 groups"));
}

TEST_CASE("the join puts wide output inverters at the cell ends", "[place]") {
    // Without the count of nets over wide columns, the join of tavel_cma_1's
    // two groups puts both output inverters side by side in the middle
    // (density 5, span 106 against density 6, span 101)
    std::cout << "place: tavel_cma_1 placed as its carry and sum groups\n";
    tavel::Netlist netlist = tavel::read_cdl((kSourceDir / "cells/tavel_cma_1/tavel_cma_1.cdl").string());
    const tavel::Subckt& subckt = netlist.find("tavel_cma_1");
    const PlaceProblem problem = tavel::make_problem(subckt);
    const std::vector<std::string> carry = {"MNC1", "MNC2", "MNC3", "MNC4", "MNC5", "MPC1",
                                            "MPC2", "MPC3", "MPC4", "MPC5", "MNO1", "MPO1"};
    const std::vector<std::string> sum = {"MNS1", "MNS2", "MNS3", "MNS4", "MNS5", "MNS6", "MNS7", "MPS1",
                                          "MPS2", "MPS3", "MPS4", "MPS5", "MPS6", "MPS7", "MNO2", "MPO2"};

    // Either listing order ends in the COUT and SUM inverters
    for (const auto& groups : {std::vector<std::vector<std::string>>{carry, sum},
                               std::vector<std::vector<std::string>>{sum, carry}}) {
        const Placement joined =
            tavel::place_grouped(problem, tavel::group_units(problem, subckt, groups), tavel::PlaceLimits{});
        std::cout << "  " << groups[0][0] << " first: " << text(joined.objective) << "  " << text(joined) << "\n";
        auto device = [&](const Column& column) { return subckt.devices[problem.units[column.n.unit].device].name; };
        REQUIRE(joined.columns.front().n.unit >= 0);
        REQUIRE(joined.columns.back().n.unit >= 0);
        std::string ends = device(joined.columns.front()) + " " + device(joined.columns.back());
        CHECK((ends == "MNO1 MNO2" || ends == "MNO2 MNO1"));
    }
}

TEST_CASE("two-finger devices split into units that share the drain", "[place]") {
    std::cout << "place: inv_fingers.cdl gives two units per device with swapped terminals\n";
    const PlaceProblem problem = load_case("inv_fingers.cdl");
    REQUIRE(problem.units.size() == 4);
    CHECK(problem.supplies == std::vector<std::string>{"VPWR", "VGND"});

    const Unit& first = problem.units[0];
    const Unit& second = problem.units[1];
    CHECK(first.device == 0);
    CHECK(second.device == 0);
    CHECK(first.finger == 0);
    CHECK(second.finger == 1);
    CHECK(first.polarity == Polarity::N);
    CHECK(first.width_nm == 420);
    CHECK(second.width_nm == 420);
    CHECK(first.source == "VGND");
    CHECK(first.drain == "Y");
    CHECK(second.source == "Y");
    CHECK(second.drain == "VGND");
    CHECK(problem.units[2].width_nm == 630);
    CHECK(problem.units[3].width_nm == 630);
    CHECK(problem.units[3].source == "Y");

    // Two columns on gate A. Sharing Y between them takes the 680 nm pitch (1920 nm,
    // 5 sites). Sharing the supplies takes the 430 nm pitch: 1240 + 430 = 1670 nm is
    // 4 sites, with Y at 0 and 4 and A at 1 and 3, both crossing position 2, so
    // density 2 and span 6.
    const Placement placement = tavel::place_cpsat(problem, tavel::PlaceLimits{});
    std::cout << "  " << text(placement.objective) << "  " << text(placement) << "\n";
    CHECK(placement.objective == Objective{4, 2, 6});
    CHECK(placement.narrow == std::vector<bool>{true});
}

TEST_CASE("the pfet-nfet pairing follows the output nets", "[place]") {
    std::cout << "place: pairing.cdl pairs each pfet with the nfet on its own output\n";
    const PlaceProblem problem = load_case("pairing.cdl");
    const Placement placement = tavel::place_cpsat(problem, tavel::PlaceLimits{});
    std::cout << "  " << text(placement.objective) << "  " << text(placement) << "\n";

    // Paired by output: Y1 at 0, Y2 at 4 and the supplies shared at the narrow pitch,
    // so 1670 nm is 4 sites, A at 1 and 3 gives density 1 and span 2. Crossed pairing
    // puts Y1 and Y2 at both ends (span 10, density 3).
    CHECK(placement.objective == Objective{4, 1, 2});
    CHECK(placement.narrow == std::vector<bool>{true});
    for (const Column& column : placement.columns) {
        REQUIRE(column.p.unit >= 0);
        REQUIRE(column.n.unit >= 0);
        CHECK(problem.units[column.p.unit].drain == problem.units[column.n.unit].drain);
    }

    // Score the crossed pairing for contrast
    std::vector<bool> wide;
    const Objective crossed = tavel::evaluate(
        problem, {column("A", 0, true, 2, true), column("A", 1, false, 3, false)}, wide);
    std::cout << "  crossed pairing: " << text(crossed) << "\n";
    CHECK(placement.objective < crossed);
}

TEST_CASE("an unpaired pfet gets a column with an empty nfet slot", "[place]") {
    std::cout << "place: unpaired.cdl places SETB over an empty nfet slot at the cell end\n";
    const PlaceProblem problem = load_case("unpaired.cdl");
    const Placement placement = tavel::place_cpsat(problem, tavel::PlaceLimits{});
    std::cout << "  " << text(placement.objective) << "  " << text(placement) << "\n";
    REQUIRE(placement.columns.size() == 2);
    int empty = 0;
    for (const Column& column : placement.columns)
        if (column.n.unit < 0) {
            ++empty;
            CHECK(column.gate == "SETB");
        }
    CHECK(empty == 1);

    // The p row reads VPWR, Y, VPWR across SETB and A, and the nfet under A has Y on its
    // left, so Y sits at position 2 alone: 1240 + 680 = 1920 nm is 5 sites, and density
    // and span are both 0.
    CHECK(placement.objective == Objective{5, 0, 0});
    CHECK(placement.wide == std::vector<bool>{false});
}

TEST_CASE("evaluate scores a diffusion break", "[place]") {
    std::cout << "place: evaluate on a two-input NAND with and without a shared contact\n";
    const PlaceProblem problem = nand2_units();
    std::vector<bool> wide;

    // A[0 2] B[1 3], all plain. Boundary 0 breaks in both rows (Y against VPWR,
    // Y against VGND), so it is wide: 1240 + 1460 = 2700 nm, ceil(2700 / 460) = 6 sites.
    // A at 1, B at 3, Y at 2 and 4 (span 2), mid at 0 and 4 (span 4): span 6.
    // Only mid crosses boundary 2, so density 1.
    const std::vector<Column> broken = {column("A", 0, false, 2, false),
                                        column("B", 1, false, 3, false)};
    const Objective with_break = tavel::evaluate(problem, broken, wide);
    std::cout << "  broken: " << text(with_break) << "\n";
    CHECK(with_break == Objective{6, 1, 6});
    CHECK(wide == std::vector<bool>{true});
    refusal([&] { tavel::objective_for(problem, broken, {false}); });

    // A[0' 2'] B[1 3']: VPWR meets VPWR and mid meets mid, so the boundary is tight:
    // 1240 + 680 = 1920 nm, 5 sites. Y at 0 and 4 (span 4) crosses boundary 2, mid sits
    // at 2 alone: density 1, span 4.
    const std::vector<Column> shared = {column("A", 0, true, 2, true),
                                        column("B", 1, false, 3, true)};
    const Objective with_share = tavel::evaluate(problem, shared, wide);
    std::cout << "  shared: " << text(with_share) << "\n";
    CHECK(with_share == Objective{5, 1, 4});
    CHECK(wide == std::vector<bool>{false});
    CHECK(tavel::objective_for(problem, shared, {false}) == with_share);
    CHECK(tavel::objective_for(problem, shared, {true}) == Objective{6, 1, 4});

    // Compare both ways round
    CHECK(with_share < with_break);
    CHECK_FALSE(with_break < with_share);
}

TEST_CASE("narrow boundaries share only quiet nets", "[place]") {
    std::cout << "place: the 430 nm pitch on a NAND whose stack node and supply are shared\n";
    PlaceProblem problem = nand2_units();
    problem.quiet = {"VPWR", "VGND", "mid"};
    std::vector<bool> wide;

    // A[0' 2'] B[1 3'] shares VPWR above and mid below, both quiet: 1240 + 430 =
    // 1670 nm, 4 sites. Y at 0 and 4 crosses boundary 2: density 1, span 4.
    const std::vector<Column> shared = {column("A", 0, true, 2, true),
                                        column("B", 1, false, 3, true)};
    const Objective quiet_share = tavel::evaluate(problem, shared, wide);
    std::cout << "  mid quiet: " << text(quiet_share) << "\n";
    CHECK(quiet_share == Objective{4, 1, 4});
    CHECK(tavel::narrow_boundaries(problem, shared, wide) == std::vector<bool>{true});

    // With mid taken off the quiet list the same boundary needs the 680 nm pitch
    problem.quiet = {"VPWR", "VGND"};
    const Objective loud_share = tavel::evaluate(problem, shared, wide);
    std::cout << "  mid not quiet: " << text(loud_share) << "\n";
    CHECK(loud_share == Objective{5, 1, 4});
    CHECK(tavel::narrow_boundaries(problem, shared, wide) == std::vector<bool>{false});
    CHECK(quiet_share < loud_share);

    // Unequal widths across the shared boundary need the 680 nm pitch, with
    // the wider unit on either side
    for (int wider : {0, 1}) {
        PlaceProblem unequal = nand2_units();
        unequal.quiet = {"VPWR", "VGND", "mid"};
        unequal.units[wider].width_nm = 1000;
        const Objective stepped = tavel::evaluate(unequal, shared, wide);
        std::cout << "  pfet " << wider << " at 1.00 um: " << text(stepped) << "\n";
        CHECK(stepped == Objective{5, 1, 4});
        CHECK(tavel::narrow_boundaries(unequal, shared, wide) == std::vector<bool>{false});
    }

    // Gates of different nets at the narrow pitch need rows 0.47 um apart: an
    // nfet just past 0.435 um or a pfet just past 0.75 um on either side loses it
    for (int unit : {0, 1, 2, 3}) {
        const bool pfet = unit < 2;
        for (int width : {pfet ? 750 : 435, pfet ? 760 : 440}) {
            PlaceProblem tall = nand2_units();
            tall.quiet = {"VPWR", "VGND", "mid"};
            tall.units[unit].width_nm = width;
            tall.units[pfet ? 1 - unit : 5 - unit].width_nm = width;
            const bool fits = width <= (pfet ? 750 : 435);
            std::cout << "  units " << unit << " and its row neighbour at " << width << " nm: "
                      << text(tavel::evaluate(tall, shared, wide)) << "\n";
            CHECK(tavel::narrow_boundaries(tall, shared, wide) == std::vector<bool>{fits});
        }
    }

    // An empty slot beside a unit never takes the narrow pitch
    PlaceProblem gap = gap_units();
    gap.quiet = {"VPWR", "VGND", "Y", "Z"};
    const std::vector<Column> columns = {column("A", 0, false, 3, false),
                                         column("B", 1, false, -1, false),
                                         column("C", 2, false, 4, false)};
    tavel::evaluate(gap, columns, wide);
    CHECK(tavel::narrow_boundaries(gap, columns, wide) == std::vector<bool>{false, false});

    // The reader marks the stack node and the supplies, not the output
    const PlaceProblem read = load_case("nand2.cdl");
    std::vector<std::string> quiet = read.quiet;
    std::sort(quiet.begin(), quiet.end());
    CHECK(quiet == std::vector<std::string>{"VGND", "VPWR", "mid"});
    const PlaceProblem pairing = load_case("pairing.cdl");
    CHECK(std::find(pairing.quiet.begin(), pairing.quiet.end(), "Y1") == pairing.quiet.end());

    // Flags that disagree are refused
    CHECK_THAT(refusal([] { tavel::content_width({true}, {true}); }), ContainsSubstring("both wide and narrow"));
    CHECK_THAT(refusal([] { tavel::content_width({false}, {}); }), ContainsSubstring("0 narrow flags for 1"));
    CHECK(tavel::content_width({false, false}, {true, false}) == 1240 + 430 + 680);
}

TEST_CASE("a break without its free column is 220 nm narrower", "[place]") {
    std::cout << "place: break.cdl, whose every order breaks both rows once\n";
    PlaceProblem problem = load_case("break.cdl");

    // Two columns share the port P4 and N4 at 680 nm and the third breaks away:
    // 1240 + 680 + 1460 = 3380 nm is 8 sites, and with 1240 nm breaks 3160 nm is 7
    std::vector<Objective> found;
    for (bool column : {true, false}) {
        problem.pitch.break_column = column;
        const Placement placement = tavel::place_cpsat(problem, tavel::PlaceLimits{});
        std::cout << "  " << text(problem.pitch) << ": " << text(placement.objective) << "  " << text(placement) << "\n";
        CHECK(placement.objective.sites == (column ? 8 : 7));
        CHECK(std::count(placement.wide.begin(), placement.wide.end(), true) == 1);
        found.push_back(placement.objective);
    }
    CHECK(found[1] < found[0]);
    CHECK_FALSE(found[0] < found[1]);

    // The break pitch counts in the content width, and no other pitch is taken
    CHECK(tavel::content_width({false, true}, {false, false}, tavel::kPitchBreak) == 1240 + 680 + 1240);
    CHECK(tavel::content_width({false, true}, {false, false}, tavel::kPitchBreakColumn) == 1240 + 680 + 1460);
    CHECK(tavel::break_pitch({true, false}) == 1460);
    CHECK(tavel::break_pitch({false, false}) == 1240);
    CHECK_THAT(refusal([] { tavel::content_width({true}, {false}, 1239); }), ContainsSubstring("1239"));
}

TEST_CASE("the narrow pitch holds one signal row only where the toml allows it", "[place]") {
    std::cout << "place: signal.cdl and signal_both.cdl with and without narrow_signal\n";

    // Y above and the quiet M below: 1240 + 430 = 1670 nm is 4 sites with the choice,
    // 1240 + 680 = 1920 nm is 5 without it
    PlaceProblem problem = load_case("signal.cdl");
    std::vector<Objective> found;
    for (bool signal : {false, true}) {
        problem.pitch.narrow_signal = signal;
        const Placement placement = tavel::place_cpsat(problem, tavel::PlaceLimits{});
        std::cout << "  signal.cdl, " << text(problem.pitch) << ": " << text(placement.objective) << "  "
                  << text(placement) << "\n";
        CHECK(placement.objective.sites == (signal ? 4 : 5));
        CHECK(placement.narrow == std::vector<bool>{signal});
        found.push_back(placement.objective);
    }
    CHECK(found[1] < found[0]);

    // Signal nets shared in both rows keep the 680 nm pitch either way
    PlaceProblem both = load_case("signal_both.cdl");
    for (bool signal : {false, true}) {
        both.pitch.narrow_signal = signal;
        const Placement placement = tavel::place_cpsat(both, tavel::PlaceLimits{});
        std::cout << "  signal_both.cdl, " << text(both.pitch) << ": " << text(placement.objective) << "\n";
        CHECK(placement.objective.sites == 5);
        CHECK(placement.narrow == std::vector<bool>{false});
    }

    // The same arrangement scored directly: unflipped, MP1 and MP2 share Y, MN1 and MN2 share M
    const std::vector<Column> shared = {column("G1", 0, false, 2, false), column("G2", 1, false, 3, false)};
    std::vector<bool> wide;
    problem.pitch.narrow_signal = true;
    CHECK(tavel::evaluate(problem, shared, wide).sites == 4);
    CHECK(tavel::narrow_boundaries(problem, shared, wide) == std::vector<bool>{true});
    problem.pitch.narrow_signal = false;
    CHECK(tavel::evaluate(problem, shared, wide).sites == 5);
    CHECK(tavel::narrow_boundaries(problem, shared, wide) == std::vector<bool>{false});
}

TEST_CASE("the join keeps the narrower placement in both listing orders", "[place]") {
    std::cout << "place: signal.cdl placed as two one-column groups in both orders\n";
    tavel::Netlist netlist = tavel::read_cdl((kSourceDir / "tests/cases/place/signal.cdl").string());
    const tavel::Subckt& subckt = netlist.subckts.at(0);
    PlaceProblem problem = tavel::make_problem(subckt);
    problem.pitch.narrow_signal = true;

    // G1 then G2 shares Y and M at 430 nm (4 sites); G2 then G1 breaks both rows (6 sites)
    std::vector<Column> apart = {column("G2", 1, false, 3, false), column("G1", 0, false, 2, false)};
    std::vector<bool> wide;
    CHECK(tavel::evaluate(problem, apart, wide).sites == 6);
    for (const auto& groups : {std::vector<std::vector<std::string>>{{"MP1", "MN1"}, {"MP2", "MN2"}},
                               std::vector<std::vector<std::string>>{{"MP2", "MN2"}, {"MP1", "MN1"}}}) {
        const Placement joined =
            tavel::place_grouped(problem, tavel::group_units(problem, subckt, groups), tavel::PlaceLimits{});
        std::cout << "  " << groups[0][0] << " first: " << text(joined.objective) << "  " << text(joined) << "\n";
        CHECK(joined.objective.sites == 4);
        CHECK(joined.narrow == std::vector<bool>{true});
    }
}

TEST_CASE("evaluate widens one side of a single empty slot", "[place]") {
    std::cout << "place: evaluate with an empty nfet slot between two nfets\n";
    const PlaceProblem problem = gap_units();
    std::vector<bool> wide;

    // A[0 3] B[1 -] C[2 4], all plain. The p row shares Y and VPWR, but the n row has
    // one empty slot between two units, so boundary 0 or 1 is wide and the right one is
    // taken: 1240 + 680 + 1460 = 3380 nm, 8 sites. Y at 2 and 6, Z at 2 and 6: span 8.
    // Boundary 2 has no crossing net, boundary 4 has Y and Z: density 2.
    const std::vector<Column> columns = {column("A", 0, false, 3, false),
                                         column("B", 1, false, -1, false),
                                         column("C", 2, false, 4, false)};
    const Objective objective = tavel::evaluate(problem, columns, wide);
    std::cout << "  plain: " << text(objective) << "\n";
    CHECK(objective == Objective{8, 2, 8});
    CHECK(wide == std::vector<bool>{false, true});

    // Either side meets the rule, neither side does not, both cost a site more
    CHECK(tavel::objective_for(problem, columns, {true, false}) == objective);
    CHECK(tavel::objective_for(problem, columns, {true, true}) == Objective{10, 2, 8});
    CHECK_THAT(refusal([&] { tavel::objective_for(problem, columns, {false, false}); }),
               ContainsSubstring("boundary 0 or 1 must be wide"));
    refusal([&] { tavel::objective_for(problem, columns, {true}); });

    // Mirror it so the densest boundary is on the left: C[2' 4'] B[1' -] A[0' 3'] puts
    // Y and Z at 0 and 4, which cross boundary 2 only. Same 8 sites, density 2, span 8.
    const std::vector<Column> mirrored = {column("C", 2, true, 4, true),
                                          column("B", 1, true, -1, false),
                                          column("A", 0, true, 3, true)};
    const Objective mirror = tavel::evaluate(problem, mirrored, wide);
    std::cout << "  mirrored: " << text(mirror) << "\n";
    CHECK(mirror == Objective{8, 2, 8});
    CHECK(wide == std::vector<bool>{false, true});
}

TEST_CASE("empty slots at the cell end or in pairs need no wide boundary", "[place]") {
    std::cout << "place: evaluate with an empty pfet slot at the end and two empty nfet slots\n";
    const PlaceProblem problem =
        make_units("example_runs", {make_unit(Polarity::N, "A", "VGND", "Y"),
                                    make_unit(Polarity::P, "B", "VPWR", "Y"),
                                    make_unit(Polarity::P, "C", "Y", "VPWR"),
                                    make_unit(Polarity::P, "D", "VPWR", "Z"),
                                    make_unit(Polarity::N, "D", "VGND", "Z")});
    std::vector<bool> wide;

    // A[- 0] B[1 -] C[2 -] D[3 4], all plain. The p row shares Y and VPWR, the n row
    // has a run of two empty slots: 1240 + 3 * 680 = 3280 nm, 8 sites. Y at 2 and 4
    // (span 2) crosses no boundary, Z sits at 8: density 0, span 2.
    const std::vector<Column> columns = {
        column("A", -1, false, 0, false), column("B", 1, false, -1, false),
        column("C", 2, false, -1, false), column("D", 3, false, 4, false)};
    const Objective objective = tavel::evaluate(problem, columns, wide);
    std::cout << "  " << text(objective) << "\n";
    CHECK(objective == Objective{8, 0, 2});
    CHECK(wide == std::vector<bool>{false, false, false});
}

TEST_CASE("objectives order by sites, then density, then span", "[place]") {
    std::cout << "place: Objective comparison in both orders on each field\n";
    const Objective fewer_sites{4, 3, 20};
    const Objective more_sites{5, 0, 0};
    CHECK(fewer_sites < more_sites);
    CHECK_FALSE(more_sites < fewer_sites);

    const Objective lower_density{4, 1, 20};
    const Objective higher_density{4, 2, 0};
    CHECK(lower_density < higher_density);
    CHECK_FALSE(higher_density < lower_density);

    const Objective shorter{4, 1, 3};
    const Objective longer{4, 1, 4};
    CHECK(shorter < longer);
    CHECK_FALSE(longer < shorter);
    CHECK_FALSE(shorter < shorter);
    CHECK_FALSE(shorter == longer);
}

TEST_CASE("sites and content width", "[place]") {
    std::cout << "place: width to sites at the site boundary\n";
    CHECK(tavel::content_width({}) == 1240);
    CHECK(tavel::content_width({false, true}) == 1240 + 680 + 1460);
    CHECK(tavel::sites_for_width(460) == 1);
    CHECK(tavel::sites_for_width(461) == 2);
    CHECK(tavel::sites_for_width(990) == 3);
    refusal([] { tavel::sites_for_width(0); });
}

TEST_CASE("a placement just past the deterministic-time limit fails", "[place]") {
    std::cout << "place: mux2.cdl at 0.9 of the deterministic time it needs\n";
    const PlaceProblem problem = load_case("mux2.cdl");
    REQUIRE(problem.units.size() == 8);

    // The case needed 0.0127988 with OR-Tools 9.15, measured with
    // ./build/cmake-place/unit_tests "[place]", which prints it below.
    const Placement full = tavel::place_cpsat(problem, tavel::PlaceLimits{});
    std::cout << "  needed " << full.deterministic_time << "\n";
    REQUIRE(full.deterministic_time > 0.0);

    // Pass with a tenth to spare
    tavel::PlaceLimits spare;
    spare.max_deterministic_time = 1.1 * full.deterministic_time;
    CHECK(tavel::place_cpsat(problem, spare).objective == full.objective);

    // Fail at nine tenths of it
    tavel::PlaceLimits limits;
    limits.max_deterministic_time = 0.9 * full.deterministic_time;
    std::ostringstream limit;
    limit << limits.max_deterministic_time;
    const std::string message = refusal([&] { tavel::place_cpsat(problem, limits); });
    CHECK_THAT(message, ContainsSubstring("place_mux2"));
    CHECK_THAT(message, ContainsSubstring(limit.str()));
    CHECK((message.find("FEASIBLE") != std::string::npos ||
           message.find("UNKNOWN") != std::string::npos));
}

TEST_CASE("two runs give the same placement", "[place]") {
    std::cout << "place: place_cpsat twice on mux2.cdl and aoi21.cdl, place_brute twice on mux2.cdl\n";
    for (const char* name : {"mux2.cdl", "aoi21.cdl"}) {
        const PlaceProblem problem = load_case(name);
        const Placement first = tavel::place_cpsat(problem, tavel::PlaceLimits{});
        const Placement second = tavel::place_cpsat(problem, tavel::PlaceLimits{});
        std::cout << "  " << name << ": " << text(first) << " / " << text(second) << " (deterministic time "
                  << first.deterministic_time << " / " << second.deterministic_time << ")\n";
        CHECK(same_placement(first, second));
    }

    // Brute force keeps the first of equal arrangements, so it repeats too
    const PlaceProblem problem = load_case("mux2.cdl");
    const Placement first = tavel::place_brute(problem);
    const Placement second = tavel::place_brute(problem);
    std::cout << "  mux2.cdl by brute force: " << text(first) << " / " << text(second) << "\n";
    CHECK(same_placement(first, second));
}

TEST_CASE("brute force takes at most 8 units", "[place]") {
    std::cout << "place: place_brute on 8 units, then 9\n";
    std::vector<Unit> units;
    for (int u = 0; u < 9; ++u)
        units.push_back(make_unit(u % 2 ? Polarity::N : Polarity::P, "G" + std::to_string(u / 2),
                                  "VPWR", "n" + std::to_string(u)));
    const PlaceProblem nine = make_units("example_nine", units);
    units.pop_back();
    const PlaceProblem eight = make_units("example_eight", units);

    const Placement placed = tavel::place_brute(eight);
    std::cout << "  8 units: " << text(placed.objective) << "\n";
    CHECK(placed.columns.size() == 4);
    CHECK_THAT(refusal([&] { tavel::place_brute(nine); }), ContainsSubstring("at most 8"));
}

TEST_CASE("evaluate refuses an illegal arrangement", "[place]") {
    std::cout << "place: evaluate on wrong gates, missing, doubled and misplaced units\n";
    const PlaceProblem problem = nand2_units();
    std::vector<bool> wide;
    auto refuse = [&](const std::vector<Column>& columns) {
        return refusal([&] { tavel::evaluate(problem, columns, wide); });
    };

    CHECK_THAT(refuse({column("B", 0, false, 2, false), column("A", 1, false, 3, false)}),
               ContainsSubstring("has gate"));
    CHECK_THAT(refuse({column("A", 0, false, 2, false), column("B", 1, false, -1, false)}),
               ContainsSubstring("unit 3 is missing"));
    CHECK_THAT(refuse({column("A", 0, false, 2, false), column("B", 1, false, 3, false),
                       column("A", 0, true, -1, false)}),
               ContainsSubstring("placed twice"));
    CHECK_THAT(refuse({column("A", 2, false, 0, false), column("B", 1, false, 3, false)}),
               ContainsSubstring("wrong row"));
    CHECK_THAT(refuse({column("A", 0, false, 2, false), column("B", 1, false, 7, false)}),
               ContainsSubstring("does not exist"));
    CHECK_THAT(refuse({column("A", 0, false, 2, false), column("B", 1, false, 3, false),
                       column("B", -1, false, -1, false)}),
               ContainsSubstring("both rows are empty"));
    refuse({});

    // Split the pair on gate A over two columns
    CHECK_THAT(refuse({column("A", 0, false, -1, false), column("A", -1, false, 2, false),
                       column("B", 1, false, 3, false)}),
               ContainsSubstring("pairing needs 1"));
}

TEST_CASE("make_problem and the placers refuse bad input", "[place]") {
    std::cout << "place: three fingers, no devices, a missing case file\n";
    tavel::Subckt subckt;
    subckt.name = "example_bad";
    refusal([&] { tavel::make_problem(subckt); });

    tavel::Device device;
    device.name = "MN0";
    device.drain = "Y";
    device.gate = "A";
    device.source = "VGND";
    device.width_nm = 1260;
    device.fingers = 3;
    subckt.devices.push_back(device);
    CHECK_THAT(refusal([&] { tavel::make_problem(subckt); }), ContainsSubstring("MN0"));

    const PlaceProblem empty = make_units("example_empty", {});
    refusal([&] { tavel::place_cpsat(empty, tavel::PlaceLimits{}); });
    refusal([&] { tavel::place_brute(empty); });
    refusal([] { load_case("no_such_case.cdl"); });
}
