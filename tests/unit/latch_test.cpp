// Latch characterisation set-up
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <set>
#include <sstream>
#include <string>

#include "char/characterise.h"
#include "char/liberty.h"
#include "char/specify.h"
#include "core/error.h"
#include "netlist/function.h"

using Catch::Matchers::ContainsSubstring;
using namespace tavel::lib;

namespace {

const std::string kSource = TAVEL_SOURCE_DIR;

// A latch read from the library's own description of tavel_cfglat_1
CellSpec latch() {
    tavel::CellFunction function =
        tavel::read_cell_function(kSource + "/cells/tavel_cfglat_1/tavel_cfglat_1.v", "tavel_cfglat_1");
    CellSpec cell;
    cell.name = "tavel_cfglat_1";
    cell.inputs = function.inputs;
    for (const auto& output : function.outputs) {
        cell.outputs.push_back({output.name, output.table});
        if (output.latch) cell.latches.push_back({output.name, output.enable, output.data, output.enable_high});
    }
    return cell;
}

Table grid() {
    Table table;
    table.index_1 = {0.01, 0.5, 1.5};
    table.index_2 = {0.01, 0.5, 1.5};
    table.values.assign(3, std::vector<double>(3, 0.0));
    return table;
}

// Every setup and hold entry, with values that name their place
std::pair<std::vector<Bisection>, std::vector<double>> full_set() {
    std::vector<Bisection> bisections;
    std::vector<double> values;
    for (const char* type : {"setup_falling", "hold_falling"})
        for (bool rising : {true, false})
            for (int e = 0; e < 3; ++e)
                for (int d = 0; d < 3; ++d) {
                    bisections.push_back({type, rising, e, d, -1, 1});
                    values.push_back(0.1 * e + 0.01 * d + (rising ? 0.001 : 0.002));
                }
    for (int e = 0; e < 3; ++e) {
        bisections.push_back({"min_pulse_width", true, e, 0, 0.1, 2});
        values.push_back(0.2 + e);
    }
    return {bisections, values};
}

}  // namespace

TEST_CASE("a latch has a data arc while open and an arc from its opening edge", "[latch]") {
    std::cout << "latch: arcs of tavel_cfglat_1" << std::endl;
    CellSpec cell = latch();
    REQUIRE(cell.latches.size() == 1);
    auto arcs = find_arcs(cell);
    REQUIRE(arcs.size() == 2);

    // Rows are D WE; the data arc runs with WE = 1, the opening edge from D = 0, WE = 0
    CHECK(arcs[0].input == "D");
    CHECK(arcs[0].positive);
    CHECK_FALSE(arcs[0].enable);
    CHECK(arcs[0].states == std::vector<int>{1});
    CHECK(arcs[1].input == "WE");
    CHECK(arcs[1].enable);
    CHECK(arcs[1].states == std::vector<int>{0});
}

TEST_CASE("a latch row that is neither held nor 0 or 1 is refused", "[latch]") {
    CellSpec cell = latch();
    cell.outputs[0].second = "-0x1";
    CHECK_THROWS_WITH(find_arcs(cell), ContainsSubstring("is not 0 or 1"));
    cell.outputs[0].second = "0001";
    CHECK_THROWS_WITH(find_arcs(cell), ContainsSubstring("does not hold"));
}

TEST_CASE("a bisection just past its step count fails", "[latch]") {
    std::cout << "latch: bisection steps against the limit" << std::endl;
    Bisection setup{"setup_falling", true, 2, 1, -1.0, 1.0};

    // 2 ns halved 11 times is 0.98 ps
    int steps = bisection_steps(setup.lo, setup.hi, 0.001);
    CHECK(steps == 11);
    CHECK_NOTHROW(check_bisection("tavel_cfglat_1", "tt", setup, 0.001, 11));
    CHECK_THROWS_WITH(check_bisection("tavel_cfglat_1", "tt", setup, 0.001, 10),
                      ContainsSubstring("tavel_cfglat_1") && ContainsSubstring("setup_falling") &&
                          ContainsSubstring("needs 11 steps") && ContainsSubstring("limit of 10"));
    CHECK_THROWS(bisection_steps(1.0, 1.0, 0.001));
    CHECK_THROWS(bisection_steps(-1.0, 1.0, 0.0));
    CHECK_THROWS(bisection_steps(-1.0, NAN, 0.001));
}

TEST_CASE("the constraint tables are filled from the bisections", "[latch]") {
    CellSpec cell = latch();
    auto [bisections, values] = full_set();
    LatchConstraints found = latch_constraints(cell.name, cell.latches[0], grid(), {0.01, 0.5, 1.5}, bisections, values);
    REQUIRE(found.data.size() == 2);
    CHECK(found.data[0].type == "setup_falling");
    CHECK(found.data[0].related_pin == "WE");
    CHECK(found.data[0].rise.values[2][1] == 0.1 * 2 + 0.01 + 0.001);
    CHECK(found.data[1].fall.values[1][2] == 0.1 + 0.02 + 0.002);
    CHECK(found.pulse.width.values[0][1] == 1.2);
}

TEST_CASE("the pulse width is the longer write in either order", "[latch]") {
    std::cout << "latch: the longer of two pulse widths, both orders" << std::endl;
    CellSpec cell = latch();
    for (bool swap : {false, true}) {
        auto [bisections, values] = full_set();
        bisections.push_back({"min_pulse_width", false, 1, 0, 0.1, 2});
        values.push_back(1.5);
        if (swap) {
            std::swap(bisections[bisections.size() - 1], bisections[bisections.size() - 3]);
            std::swap(values[values.size() - 1], values[values.size() - 3]);
        }
        LatchConstraints found =
            latch_constraints(cell.name, cell.latches[0], grid(), {0.01, 0.5, 1.5}, bisections, values);
        CHECK(found.pulse.width.values[0][1] == 1.5);
        CHECK(found.pulse.width.values[0][0] == 0.2);
    }
}

TEST_CASE("missing, doubled and off-grid constraints are refused", "[latch]") {
    CellSpec cell = latch();
    auto [bisections, values] = full_set();

    auto missing = bisections;
    auto missing_values = values;
    missing.erase(missing.begin() + 4);
    missing_values.erase(missing_values.begin() + 4);
    CHECK_THROWS_WITH(latch_constraints(cell.name, cell.latches[0], grid(), {0.01, 0.5, 1.5}, missing, missing_values),
                      ContainsSubstring("no bisection filled"));

    auto twice = bisections;
    auto twice_values = values;
    twice.push_back(bisections[3]);
    twice_values.push_back(0.5);
    CHECK_THROWS_WITH(latch_constraints(cell.name, cell.latches[0], grid(), {0.01, 0.5, 1.5}, twice, twice_values),
                      ContainsSubstring("bisected twice"));

    auto off = bisections;
    off[0].data_slew = 3;
    CHECK_THROWS_WITH(latch_constraints(cell.name, cell.latches[0], grid(), {0.01, 0.5, 1.5}, off, values),
                      ContainsSubstring("off the grid"));

    auto garbled = values;
    garbled[5] = NAN;
    CHECK_THROWS_WITH(latch_constraints(cell.name, cell.latches[0], grid(), {0.01, 0.5, 1.5}, bisections, garbled),
                      ContainsSubstring("not finite"));
}

namespace {

// A latch cell whose every entry says where it is
Cell latch_cell() {
    Cell cell;
    cell.name = "tavel_test_latch";
    cell.area = 16.0;
    cell.latch_enable = "WE";
    cell.latch_data = "D";
    cell.leakage = {{"!D&!WE&!Q", 0.01}};
    Table delay;
    delay.index_1 = {0.01, 0.1, 1.0};
    delay.index_2 = {0.001, 0.01, 0.1};
    delay.values = {{0.11, 0.12, 0.13}, {0.21, 0.22, 0.23}, {0.31, 0.32, 0.33}};
    InputPin data{"D", 0.002, 0.002, false, {}, {}}, enable{"WE", 0.003, 0.003, true, {}, {}};
    Table setup = grid(), hold = grid();
    for (int e = 0; e < 3; ++e)
        for (int d = 0; d < 3; ++d) {
            setup.values[e][d] = 0.1 + 0.1 * e + 0.01 * d;
            hold.values[e][d] = -0.1 - 0.1 * e - 0.01 * d;
        }
    Table setup_fall = setup;
    setup_fall.values[1][1] = 0.555;
    data.constraints = {{"WE", "setup_falling", setup, setup_fall}, {"WE", "hold_falling", hold, hold}};
    PulseWidth pulse{"Q", true, {}};
    pulse.width.index_1 = {0.01, 0.5, 1.5};
    pulse.width.values = {{0.07, 0.84, 2.5}};
    enable.pulse_widths = {pulse};
    cell.inputs = {data, enable};
    OutputPin q;
    q.name = "Q";
    q.function = "IQ";
    q.max_capacitance = 0.1;
    TimingArc through{"D", "positive_unate", delay, delay, delay, delay};
    TimingArc opening{"WE", "non_unate", delay, delay, delay, delay, "rising_edge"};
    q.timing = {through, opening};
    q.power = {{"D", delay, delay}};
    cell.outputs = {q};
    return cell;
}

}  // namespace

TEST_CASE("a latch's Verilog names each Liberty entry it carries", "[latch]") {
    std::cout << "latch: specify of a latch" << std::endl;
    std::string text = write_liberty({"tt", "tavel_tt", 1.8, 25, "test"}, {latch_cell()});
    Group library = parse_liberty(text, "latch test");
    const std::string module = "module tavel_test_latch (D, WE, Q);\n    input D, WE;\n    output Q;\nendmodule\n";
    std::string verilog = add_specify(module, library, "tavel_test_latch", {1, 2});
    std::cout << verilog;
    CHECK_THAT(verilog, ContainsSubstring("(D => Q) = (0.23, 0.23);"));
    CHECK_THAT(verilog, ContainsSubstring("(posedge WE => (Q +: D)) = (0.23, 0.23);"));
    CHECK_THAT(verilog, ContainsSubstring("$setuphold(negedge WE, posedge D, 0.32, -0.1);"));
    CHECK_THAT(verilog, ContainsSubstring("$setuphold(negedge WE, negedge D, 0.555, -0.1);"));
    CHECK_THAT(verilog, ContainsSubstring("$width(posedge WE, 2.5);"));
    CHECK_THAT(verilog, ContainsSubstring("setup and hold fall_constraint of D against WE, the largest entries, at "
                                          "index_1[1] (0.5 ns), index_2[1] (0.5 ns) and index_1[0] (0.01 ns), "
                                          "index_2[0] (0.01 ns) of tavel_tt"));
    CHECK_THAT(verilog, ContainsSubstring("min_pulse_width rise_constraint of WE, its largest entry, at index_1[2] "
                                          "(1.5 ns) of tavel_tt"));

    // Every line of the block but its ends follows a comment
    std::istringstream lines(verilog);
    std::string line, previous;
    int carried = 0;
    while (std::getline(lines, line)) {
        bool check = line.find(" = (") != std::string::npos || line.find("$setuphold") != std::string::npos ||
                     line.find("$width") != std::string::npos;
        if (check) {
            CHECK(previous.find("//") != std::string::npos);
            ++carried;
        }
        previous = line;
    }
    CHECK(carried == 5);
}

TEST_CASE("a setup without its hold is refused", "[latch]") {
    Cell cell = latch_cell();
    cell.inputs[0].constraints.pop_back();
    std::string text = write_liberty({"tt", "tavel_tt", 1.8, 25, "test"}, {cell});
    Group library = parse_liberty(text, "latch test");
    const std::string module = "module tavel_test_latch (D, WE, Q);\nendmodule\n";
    CHECK_THROWS_WITH(add_specify(module, library, "tavel_test_latch", {1, 2}),
                      ContainsSubstring("without the other"));
}

TEST_CASE("the LUT stage has exactly 64 sensitising states", "[latch]") {
    std::cout << "lut: sensitising states of tavel_lutmx4_1" << std::endl;
    tavel::CellFunction function =
        tavel::read_cell_function(kSource + "/cells/tavel_lutmx4_1/tavel_lutmx4_1.v", "tavel_lutmx4_1");
    CellSpec cell;
    cell.name = function.cell;
    cell.inputs = function.inputs;
    for (const auto& output : function.outputs) cell.outputs.push_back({output.name, output.table});
    int states = 0;
    for (const ArcSense& arc : find_arcs(cell)) {
        std::cout << "  " << arc.input << (arc.positive ? " rising" : " falling") << ": " << arc.states.size()
                  << std::endl;
        CHECK(arc.states.size() == 8);
        states += (int)arc.states.size();
    }
    CHECK(states == 64);
}

TEST_CASE("the slowest side state is kept with unequal delays in either order", "[latch]") {
    std::cout << "side states: the slowest of two, both orders" << std::endl;
    for (bool swap : {false, true}) {
        std::vector<Screened> screened;
        for (int point = 0; point < 5; ++point) {
            double fast = 0.100 + 0.01 * point, slow = fast + 0.005;
            screened.push_back({3, point, swap ? slow : fast, 0.2, 0.05, 0.05});
            screened.push_back({9, point, swap ? fast : slow, 0.2, 0.05, 0.05});
        }
        std::set<int> kept = keep_states(screened, 0.00025);
        CHECK(kept == std::set<int>{swap ? 3 : 9});
    }
}

TEST_CASE("the Verilog takes the largest constraint entry in either order", "[latch]") {
    std::cout << "latch: largest setup entry, both orders" << std::endl;
    const std::string module = "module tavel_test_latch (D, WE, Q);\nendmodule\n";
    for (bool swap : {false, true}) {
        Cell cell = latch_cell();
        Table& setup = cell.inputs[0].constraints[0].rise;
        for (auto& row : setup.values) std::fill(row.begin(), row.end(), 0.1);
        setup.values[0][0] = swap ? 0.7 : 0.6;
        setup.values[2][2] = swap ? 0.6 : 0.7;
        std::string text = write_liberty({"tt", "tavel_tt", 1.8, 25, "test"}, {cell});
        std::string verilog = add_specify(module, parse_liberty(text, "latch test"), "tavel_test_latch", {1, 2});
        CHECK_THAT(verilog, ContainsSubstring("$setuphold(negedge WE, posedge D, 0.7, -0.1);"));
        CHECK_THAT(verilog, ContainsSubstring(swap ? "at index_1[0] (0.01 ns), index_2[0] (0.01 ns) and"
                                                   : "at index_1[2] (1.5 ns), index_2[2] (1.5 ns) and"));
    }
}
