// Cell function reader tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <iostream>
#include <string>

#include "core/error.h"
#include "netlist/function.h"
#include "netlist/truth_table.h"

using namespace tavel;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

std::string case_path(const std::string& name) {
    return std::string(TAVEL_SOURCE_DIR) + "/tests/cases/function/" + name + ".v";
}

CellFunction read_case(const std::string& name) { return read_cell_function(case_path(name), name); }

// The refusal message of reading `cell` from `path`, failing the test when the read succeeds
std::string refusal(const std::string& path, const std::string& cell) {
    try {
        read_cell_function(path, cell);
    } catch (const Error& error) {
        std::cout << "  refused: " << error.what() << "\n";
        return error.what();
    }
    FAIL(path << " was accepted");
    return {};
}

}  // namespace

TEST_CASE("every library cell's function reads", "[function]") {
    int checked = 0;
    for (const auto& entry : fs::directory_iterator(std::string(TAVEL_SOURCE_DIR) + "/cells")) {
        std::string cell = entry.path().filename().string();
        std::string path = (entry.path() / (cell + ".v")).string();
        CellFunction function = read_cell_function(path, cell);
        std::cout << cell << ":";
        for (const auto& output : function.outputs) std::cout << " " << output.name << " " << output.table;
        std::cout << std::endl;
        CHECK(function.cell == cell);
        CHECK(!function.outputs.empty());
        ++checked;
        if (cell == "tavel_cfglat_1") {
            CHECK(function.inputs == std::vector<std::string>{"D", "WE"});
            REQUIRE(function.outputs.size() == 1);
            const OutputFunction& q = function.outputs[0];
            CHECK(q.name == "Q");
            CHECK(q.latch);
            CHECK(q.enable == "WE");
            CHECK(q.enable_high);
            CHECK(q.data == "D");
            CHECK(q.table == "-0-1");
        } else if (cell == "tavel_lutmx4_1") {
            CHECK(function.inputs == std::vector<std::string>{"A0", "A1", "A2", "A3", "S0", "S1"});
            REQUIRE(function.outputs.size() == 1);
            const OutputFunction& x = function.outputs[0];
            CHECK(!x.latch);
            for (int row = 0; row < 64; ++row) {
                int select = ((row >> 0) & 1) * 2 + ((row >> 1) & 1);
                CHECK(x.table[row] == (((row >> (5 - select)) & 1) ? '1' : '0'));
            }
        } else {
            REQUIRE(cell.rfind("tavel_", 0) == 0);
            AdderTable adder = read_adder_table(path, cell);
            CHECK(function.inputs == std::vector<std::string>{"A", "B", "CIN"});
            REQUIRE(function.outputs.size() == 2);
            CHECK(function.outputs[0].name == "COUT");
            CHECK(function.outputs[0].table == adder.cout);
            CHECK(function.outputs[1].name == "SUM");
            CHECK(function.outputs[1].table == adder.sum);
            CHECK(!function.outputs[0].latch);
        }
    }
    CHECK(checked >= 3);
}

TEST_CASE("a 4:1 mux reads over all 64 rows", "[function]") {
    CellFunction mux = read_case("mux4");
    CHECK(mux.inputs == std::vector<std::string>{"A0", "A1", "A2", "A3", "S0", "S1"});
    REQUIRE(mux.outputs.size() == 1);
    REQUIRE(mux.outputs[0].table.size() == 64);
    for (int row = 0; row < 64; ++row) {
        int select = ((row & 1) << 1) | ((row >> 1) & 1);  // S1 S0
        int a = (row >> 2) & 15;                          // A0 the high bit
        char expected = (a >> (3 - select)) & 1 ? '1' : '0';
        CHECK(mux.outputs[0].table[row] == expected);
    }
    std::cout << "mux4 X " << mux.outputs[0].table << std::endl;
}

TEST_CASE("wildcards expand and an unread input leaves the output alone", "[function]") {
    CellFunction wild = read_case("wildcard");
    REQUIRE(wild.outputs.size() == 2);
    CHECK(wild.outputs[0].table == "00000011");  // X = A & B over A B C
    CHECK(wild.outputs[1].table == "01010101");  // Y = C
    CHECK(row_of(wild, {{"C", true}, {"A", true}, {"B", false}}) == 5);
    CHECK_THROWS_AS(row_of(wild, {{"A", true}, {"B", false}}), Error);
    CHECK_THROWS_AS(row_of(wild, {{"A", true}, {"B", false}, {"C", true}, {"X", true}}), Error);
}

TEST_CASE("a latch may be enabled low and must follow its data pin", "[function]") {
    CellFunction low = read_case("latch_low");
    REQUIRE(low.outputs.size() == 1);
    CHECK(low.outputs[0].latch);
    CHECK(low.outputs[0].enable == "GN");
    CHECK(!low.outputs[0].enable_high);
    CHECK(low.outputs[0].data == "D");
    CHECK(low.outputs[0].table == "01--");  // GN D

    std::string message = refusal(case_path("latch_inverted"), "latch_inverted");
    CHECK_THAT(message, ContainsSubstring("latch_inverted.v:2:") &&
                            ContainsSubstring("is not a latch of one enable and one data pin"));
}

TEST_CASE("the reader refuses broken files at the right line", "[function]") {
    struct Case {
        const char* name;
        int line;
        const char* says;
    };
    for (const Case& c : {Case{"no_endmodule", 11, "has no endmodule"},
                          Case{"undefined", 14, "undefined_inv"},
                          Case{"not_a_port", 15, "pin W"},
                          Case{"no_driver", 14, "output Y"},
                          Case{"two_drivers", 15, "driven by instance gate_b"},
                          Case{"garbled", 7, "'2'"},
                          Case{"short_row", 7, "unreadable row"},
                          Case{"x_entry", 7, "x is not supported"},
                          Case{"edge_row", 8, "edge-sensitive rows are not supported"},
                          Case{"edge_packed", 8, "edge-sensitive rows are not supported"},
                          Case{"twice", 8, "row 11 is given twice"},
                          Case{"missing_row", 2, "has no row 10"},
                          Case{"toggle", 9, "neither holds nor takes one level"},
                          Case{"no_hold", 2, "no row where it holds"}}) {
        std::string message = refusal(case_path(c.name), c.name);
        CHECK_THAT(message, ContainsSubstring(std::string(c.name) + ".v:" + std::to_string(c.line) + ": ") &&
                                ContainsSubstring(c.says));
    }
    CHECK_THAT(refusal(case_path("absent"), "absent"), ContainsSubstring("absent.v"));
    CHECK_THAT(refusal(case_path("wildcard"), "other"), ContainsSubstring("wildcard.v") &&
                                                            ContainsSubstring("no module other"));
}
