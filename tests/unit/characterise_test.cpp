// Characterisation set-up
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <set>
#include <string>

#include "char/characterise.h"
#include "char/library.h"
#include "core/error.h"
#include "netlist/truth_table.h"

using Catch::Matchers::ContainsSubstring;
using namespace tavel::lib;

namespace {

const std::string kSource = TAVEL_SOURCE_DIR;
const std::string kCases = kSource + "/tests/cases/char/";

CellSpec adder(const std::string& sum, const std::string& cout) {
    CellSpec cell;
    cell.name = "tavel_test_adder";
    cell.peer = "sky130_fd_sc_hd__fa_1";
    cell.inputs = {"A", "B", "CIN"};
    cell.outputs = {{"COUT", cout}, {"SUM", sum}};
    cell.netlist = kCases + "tavel_test_adder.spice";
    cell.area = 20.0;
    return cell;
}

const ArcSense* find(const std::vector<ArcSense>& arcs, const std::string& output, const std::string& input,
                     bool positive) {
    for (const ArcSense& arc : arcs)
        if (arc.output == output && arc.input == input && arc.positive == positive) return &arc;
    return nullptr;
}

}  // namespace

TEST_CASE("arcs and side states of the exact adder", "[char]") {
    std::cout << "char: arcs of the exact adder" << std::endl;
    auto arcs = find_arcs(adder(tavel::kExactAdder.sum, tavel::kExactAdder.cout));
    CHECK(arcs.size() == 9);
    const ArcSense* carry = find(arcs, "COUT", "A", true);
    REQUIRE(carry);
    CHECK(carry->states == std::vector<int>{1, 2});  // B CIN = 01 and 10
    CHECK_FALSE(find(arcs, "COUT", "A", false));
    const ArcSense* rising = find(arcs, "SUM", "CIN", true);
    const ArcSense* falling = find(arcs, "SUM", "CIN", false);
    REQUIRE(rising);
    REQUIRE(falling);
    CHECK(rising->states == std::vector<int>{0, 6});   // A B = 00 and 11
    CHECK(falling->states == std::vector<int>{2, 4});  // A B = 01 and 10
}

TEST_CASE("arcs and side states of AMA1", "[char]") {
    std::cout << "char: arcs of AMA1, whose SUM is CIN & (A xnor B) and COUT is B | A & CIN" << std::endl;
    auto arcs = find_arcs(adder("01000001", "00110111"));
    const ArcSense* b_carry = find(arcs, "COUT", "B", true);
    REQUIRE(b_carry);
    CHECK(b_carry->states == std::vector<int>{0, 1, 4});
    const ArcSense* a_carry = find(arcs, "COUT", "A", true);
    REQUIRE(a_carry);
    CHECK(a_carry->states == std::vector<int>{1});
    const ArcSense* a_sum_up = find(arcs, "SUM", "A", true);
    const ArcSense* a_sum_down = find(arcs, "SUM", "A", false);
    REQUIRE(a_sum_up);
    REQUIRE(a_sum_down);
    CHECK(a_sum_up->states == std::vector<int>{3});
    CHECK(a_sum_down->states == std::vector<int>{1});
    const ArcSense* cin_sum = find(arcs, "SUM", "CIN", true);
    REQUIRE(cin_sum);
    CHECK(cin_sum->states == std::vector<int>{0, 6});
    CHECK_FALSE(find(arcs, "SUM", "CIN", false));
}

TEST_CASE("garbled truth tables are refused", "[char]") {
    std::cout << "char: a short table and a row that is not 0 or 1" << std::endl;
    CHECK_THROWS_WITH(find_arcs(adder("0110100", "00010111")), ContainsSubstring("7 truth table rows, not 8"));
    CHECK_THROWS_WITH(find_arcs(adder("0110x001", "00010111")), ContainsSubstring("is not 0 or 1"));
}

TEST_CASE("Liberty functions are the rows where an output is 1", "[char]") {
    std::cout << "char: functions of the exact carry and of a constant" << std::endl;
    CHECK(function_of({"A", "B", "CIN"}, tavel::kExactAdder.cout) ==
          "(!A&B&CIN) | (A&!B&CIN) | (A&B&!CIN) | (A&B&CIN)");
    CHECK(function_of({"A", "B"}, "0110") == "(!A&B) | (A&!B)");
    CHECK_THROWS_AS(function_of({"A"}, "00"), tavel::Error);
}

TEST_CASE("corners come from the locked limits", "[char]") {
    std::cout << "char: corners of signoff/tavel.limits.toml" << std::endl;
    auto corners = read_corners(kSource + "/signoff/tavel.limits.toml");
    REQUIRE(corners.size() == 2);
    CHECK(corners[0].name == "tt");
    CHECK(corners[0].vdd == 1.8);
    CHECK(corners[0].res == "nom");
    CHECK(corners[1].name == "ss");
    CHECK(corners[1].vdd == 1.6);
    CHECK(corners[1].temp == 100);
    CHECK(corners[1].cap == "high");

    std::string typical = model_header(corners[0], "/opt/pdk");
    CHECK_THAT(typical, ContainsSubstring("continuous/parameters_fet_tt.spice"));
    CHECK_THAT(typical, ContainsSubstring("continuous/parameters_res_nom.spice"));
    CHECK_THAT(typical, ContainsSubstring("rescap/res_typical__cap_typical__lin.spice"));
    std::string slow = model_header(corners[1], "/opt/pdk");
    CHECK_THAT(slow, ContainsSubstring("corners/ss/specialized_cells.spice"));
    CHECK_THAT(slow, ContainsSubstring("rescap/res_high__cap_high.spice"));
}

TEST_CASE("bad corner files are refused", "[char]") {
    std::cout << "char: missing, garbled and incomplete corner files" << std::endl;
    CHECK_THROWS_WITH(read_corners(kCases + "absent.toml"), ContainsSubstring("absent.toml"));
    CHECK_THROWS_AS(read_corners(kCases + "garbled.toml"), tavel::Error);
    CHECK_THROWS_WITH(read_corners(kCases + "no_corner.toml"), ContainsSubstring("no [[corner]]"));
    CHECK_THROWS_WITH(read_corners(kCases + "no_vdd.toml"), ContainsSubstring("has no vdd"));
    CHECK_THROWS_WITH(read_corners(kCases + "nokit_process.toml"), ContainsSubstring("unknown process"));
}

TEST_CASE("the kit's Liberty file of a corner", "[char]") {
    std::cout << "char: kit library names" << std::endl;
    CHECK(kit_liberty_path("/p", "tt", 25, 1.8) == "/p/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    CHECK(kit_liberty_path("/p", "ss", 100, 1.6) == "/p/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib");
    CHECK(kit_liberty_path("/p", "ss", -40, 1.44) == "/p/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib");
}

TEST_CASE("a cell just past the transient limit fails before it runs", "[char]") {
    // Count the screening transients: one per input for its capacitance and
    // five grid points for each side state of every arc
    CellSpec cell = adder(tavel::kExactAdder.sum, tavel::kExactAdder.cout);
    int needed = (int)cell.inputs.size();
    for (const ArcSense& arc : find_arcs(cell)) needed += 5 * (int)arc.states.size();
    std::cout << "char: the exact adder screens with " << needed << " transients, limit " << needed - 1 << std::endl;

    std::string kit_path = kit_liberty_path("/opt/pdk", "tt", 25, 1.8);
    REQUIRE(std::filesystem::exists(kit_path));
    Group kit = read_liberty(kit_path);
    CornerSetup corner{"tt", "tt", 1.8, 25, "nom", "nom"};
    Options options;
    options.run_root = (std::filesystem::temp_directory_path() / "tavel_char_limit_test").string();
    options.transient_limit = needed - 1;
    options.job_transients = 40;
    Counts counts;
    CHECK_THROWS_WITH(characterise({cell}, {corner}, {&kit}, options, counts),
                      ContainsSubstring("needs " + std::to_string(needed) + " transients to screen, above the limit of " +
                                        std::to_string(needed - 1)));

    // Refuse a missing netlist and a missing limit
    options.transient_limit = 0;
    CHECK_THROWS_WITH(characterise({cell}, {corner}, {&kit}, options, counts), ContainsSubstring("no transient limit"));
    options.transient_limit = 1000;
    options.job_transients = 0;
    CHECK_THROWS_WITH(characterise({cell}, {corner}, {&kit}, options, counts),
                      ContainsSubstring("no transient limit per job"));
    options.job_transients = 40;
    cell.netlist = kCases + "absent.spice";
    CHECK_THROWS_WITH(characterise({cell}, {corner}, {&kit}, options, counts), ContainsSubstring("cannot open"));
}

TEST_CASE("a job just past its transient count fails", "[char]") {
    std::cout << "char: jobs of 40 and 41 transients against a limit of 40" << std::endl;
    CHECK_NOTHROW(check_job("tavel_cma_1", "ss", 40, 40));
    CHECK_THROWS_WITH(check_job("tavel_cma_1", "ss", 41, 40),
                      ContainsSubstring("tavel_cma_1 at ss: a job of 41 transients, above the limit of 40"));
    CHECK_THROWS_WITH(check_job("tavel_cma_1", "ss", 1, 0), ContainsSubstring("no transient limit per job"));
}

TEST_CASE("the sweep is cut into even jobs within the count", "[char]") {
    std::cout << "char: 81 transients in jobs of at most 40, and the edges" << std::endl;
    CHECK(job_sizes(81, 40) == std::vector<int>{27, 27, 27});
    CHECK(job_sizes(80, 40) == std::vector<int>{40, 40});
    CHECK(job_sizes(41, 40) == std::vector<int>{21, 20});
    CHECK(job_sizes(1, 40) == std::vector<int>{1});
    CHECK(job_sizes(0, 40).empty());
    CHECK_THROWS_AS(job_sizes(10, 0), tavel::Error);
}

TEST_CASE("the screen points are the grid's corners and middle", "[char]") {
    std::cout << "char: screen points of a 7 by 7, a 1 by 3 and a 1 by 1 grid" << std::endl;
    CHECK(screen_points(7, 7) == std::vector<std::pair<int, int>>{{0, 0}, {0, 6}, {6, 0}, {6, 6}, {3, 3}});
    CHECK(screen_points(1, 3) == std::vector<std::pair<int, int>>{{0, 0}, {0, 2}, {0, 1}});
    CHECK(screen_points(1, 1) == std::vector<std::pair<int, int>>{{0, 0}});
    CHECK_THROWS_AS(screen_points(0, 7), tavel::Error);
}

TEST_CASE("side states are kept by the tie margin", "[char]") {
    std::cout << "char: side states with unequal delays in both orders, at a tie margin of 0.25 ps" << std::endl;
    const double margin = 0.00025;  // ns

    // Keep the slower state whichever is listed first
    CHECK(keep_states({{0, 0, 0.30, 0.20}, {6, 0, 0.40, 0.25}}, margin) == std::set<int>{6});
    CHECK(keep_states({{6, 0, 0.40, 0.25}, {0, 0, 0.30, 0.20}}, margin) == std::set<int>{6});

    // Keep two states where each is the slowest at a different screen point
    CHECK(keep_states({{0, 0, 0.40, 0.20}, {6, 0, 0.30, 0.20}, {0, 1, 0.50, 0.30}, {6, 1, 0.60, 0.30}}, margin) ==
          std::set<int>{0, 6});
    CHECK(keep_states({{6, 1, 0.60, 0.30}, {0, 1, 0.50, 0.30}, {6, 0, 0.30, 0.20}, {0, 0, 0.40, 0.20}}, margin) ==
          std::set<int>{0, 6});

    // Each edge counts on its own: state 6 is slowest only on the fall
    CHECK(keep_states({{0, 0, 0.40, 0.10}, {6, 0, 0.20, 0.30}}, margin) == std::set<int>{0, 6});

    // Drop a state slower than the kept one by less than the margin, keep it just past
    CHECK(keep_states({{0, 0, 0.400, 0.2}, {6, 0, 0.300, 0.2}, {0, 1, 0.5000, 0.3}, {6, 1, 0.50020, 0.3}}, margin) ==
          std::set<int>{0});
    CHECK(keep_states({{0, 0, 0.400, 0.2}, {6, 0, 0.300, 0.2}, {0, 1, 0.5000, 0.3}, {6, 1, 0.50030, 0.3}}, margin) ==
          std::set<int>{0, 6});

    // Equal states keep the lower one
    CHECK(keep_states({{6, 0, 0.40, 0.20}, {0, 0, 0.40, 0.20}}, margin) == std::set<int>{0});

    // Take the slower of two negative delays, as a slow input ramp can give
    CHECK(keep_states({{0, 0, -0.050, -0.20}, {6, 0, -0.020, -0.10}}, margin) == std::set<int>{6});

    // Keep a state that ties in delay but has the larger transition, in both orders
    CHECK(keep_states({{0, 0, 0.40, 0.20, 0.10, 0.10}, {6, 0, 0.40, 0.20, 0.10, 0.12}}, margin) ==
          std::set<int>{6});
    CHECK(keep_states({{6, 0, 0.40, 0.20, 0.10, 0.12}, {0, 0, 0.40, 0.20, 0.10, 0.10}}, margin) ==
          std::set<int>{6});
    CHECK(keep_states({{0, 0, 0.50, 0.20, 0.10, 0.10}, {6, 0, 0.40, 0.20, 0.10, 0.12}}, margin) ==
          std::set<int>{0, 6});
}

TEST_CASE("a garbled screen fails the run", "[char]") {
    std::cout << "char: a missing, repeated and non-finite screen figure" << std::endl;
    CHECK_THROWS_WITH(keep_states({{0, 0, std::nan(""), 0.1}}, 0.00025), ContainsSubstring("is not finite"));
    CHECK_THROWS_WITH(keep_states({{0, 0, 0.1, INFINITY}}, 0.00025), ContainsSubstring("is not finite"));
    CHECK_THROWS_WITH(keep_states({{0, 0, 0.1, 0.1, 0.1, std::nan("")}}, 0.00025), ContainsSubstring("is not finite"));
    CHECK_THROWS_WITH(keep_states({{0, 0, 0.1, 0.1}, {0, 1, 0.1, 0.1}, {6, 0, 0.1, 0.1}}, 0.00025),
                      ContainsSubstring("state 6 has no screened figures at point 1"));
    CHECK_THROWS_WITH(keep_states({{0, 0, 0.1, 0.1}, {0, 0, 0.2, 0.1}}, 0.00025),
                      ContainsSubstring("screened twice"));
    CHECK_THROWS_AS(keep_states({{0, 0, 0.1, 0.1}}, -1), tavel::Error);
}

TEST_CASE("the [spice] options of the signoff configuration", "[char]") {
    std::cout << "char: the project's options and garbled ones" << std::endl;
    std::string options = read_spice_options(kSource + "/signoff/tavel.toml");
    CHECK_THAT(options, ContainsSubstring("gmin=1e-15"));
    CHECK_THAT(options, ContainsSubstring("abstol=1e-15"));
    CHECK_THROWS_WITH(read_spice_options(kCases + "absent.toml"), ContainsSubstring("absent.toml"));
    CHECK_THROWS_WITH(read_spice_options(kCases + "no_corner.toml"), ContainsSubstring("no [spice] options"));
    CHECK_THROWS_WITH(read_spice_options(kCases + "spice_no_gmin.toml"), ContainsSubstring("set no gmin"));
    CHECK_THROWS_WITH(read_spice_options(kCases + "spice_garbled.toml"), ContainsSubstring("is not name=number"));
}

TEST_CASE("an output must end each edge within 2 % of its rail", "[char]") {
    std::cout << "char: ends just within and just past 2 % of 1.8 V, at both rails" << std::endl;
    CHECK(settled(1.765, 1.8, 1.8));
    CHECK_FALSE(settled(1.763, 1.8, 1.8));
    CHECK(settled(0.035, 0, 1.8));
    CHECK_FALSE(settled(0.037, 0, 1.8));
    CHECK_FALSE(settled(-0.037, 0, 1.8));
    CHECK_FALSE(settled(std::nan(""), 0, 1.8));
}
