// Liberty reader tests
#include "char/liberty_reader.h"
#include "core/error.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <initializer_list>
#include <iostream>
#include <string>
#include <vector>

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;
using tavel::lib::Group;
using tavel::lib::Table;

namespace {

std::string liberty_case(const std::string& name) {
    return std::string(TAVEL_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::string kit_library(const std::string& corner) {
    const char* root = std::getenv("PDK_ROOT");
    return std::string(root && *root ? root : "/opt/pdk") + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" +
           corner + ".lib";
}

// Return the refusal message, failing the test when the read succeeds
std::string refusal(const std::string& name) {
    try {
        tavel::lib::read_liberty(liberty_case(name));
    } catch (const tavel::Error& error) {
        std::cout << "  refused: " << error.what() << "\n";
        return error.what();
    }
    FAIL(name << " was accepted");
    return {};
}

std::string table_refusal(const Group& table) {
    try {
        tavel::lib::read_table(table);
    } catch (const tavel::Error& error) {
        std::cout << "  refused: " << error.what() << "\n";
        return error.what();
    }
    FAIL("the table at line " << table.line << " was accepted");
    return {};
}

std::string text_refusal(const std::string& text) {
    try {
        tavel::lib::parse_liberty(text, "inline");
    } catch (const tavel::Error& error) {
        std::cout << "  refused: " << error.what() << "\n";
        return error.what();
    }
    FAIL("inline text was accepted");
    return {};
}

const Group& first_cell_rise(const Group& library) {
    const Group* cell = library.child("cell", "tavel_test_inv");
    REQUIRE(cell);
    const Group* pin = cell->child("pin", "Y");
    REQUIRE(pin);
    REQUIRE(pin->children("timing").size() == 1);
    REQUIRE(pin->children("timing")[0]->children("cell_rise").size() == 1);
    return *pin->children("timing")[0]->children("cell_rise")[0];
}

struct Refusal {
    const char* file;
    int line;
    const char* text;
};

}  // namespace

TEST_CASE("a small library reads with its attributes, groups and tables", "[liberty]") {
    std::cout << "liberty: two_cells.lib with an inverter and a buffer\n";
    Group library = tavel::lib::read_liberty(liberty_case("two_cells.lib"));
    CHECK(library.type == "library");
    CHECK(library.names == std::vector<std::string>{"tavel_test_two_cells"});
    CHECK(library.line == 2);

    // Check library attributes
    CHECK(library.simple.at("delay_model") == "table_lookup");
    CHECK(library.simple.at("default_wire_load_mode") == "top");
    CHECK(library.simple.at("nom_voltage") == "1.8000000000");
    REQUIRE(library.attribute("define"));
    CHECK(*library.attribute("define") == std::vector<std::string>{"def_sim_opt", "library", "string"});
    CHECK(library.complex.size() == 4);
    CHECK(library.complex[1].second == std::vector<std::string>{"sim_opt", "timing", "string"});
    CHECK(*library.attribute("capacitive_load_unit") == std::vector<std::string>{"1.0000000000", "pf"});
    CHECK(library.attribute("voltage_map") == nullptr);

    // Look up cells and pins
    REQUIRE(library.children("cell").size() == 2);
    CHECK(library.groups.size() == 3);
    CHECK(library.child("cell", "tavel_test_absent") == nullptr);
    const Group* buffer = library.child("cell", "tavel_test_buf");
    REQUIRE(buffer);
    CHECK(buffer->line == 40);
    CHECK(buffer->simple.at("area") == "3.7536000000");
    CHECK(buffer->child("pin", "Y") == nullptr);
    const Group* inverter = library.child("cell", "tavel_test_inv");
    REQUIRE(inverter);
    CHECK(inverter->simple.at("cell_footprint") == "inv");
    CHECK(inverter->child("pin", "Y")->simple.at("function") == "(!A)");
    CHECK(inverter->child("pin", "A")->line == 21);

    std::cout << "liberty: a 2x3 table, a one-dimensional table and a scalar\n";
    const Group& rise = first_cell_rise(library);
    CHECK(rise.line == 29);
    CHECK(rise.names == std::vector<std::string>{"del_1_2_3"});
    Table table = tavel::lib::read_table(rise);
    CHECK(table.index_1 == std::vector<double>{0.01, 1.5});
    CHECK(table.index_2 == std::vector<double>{0.0005, 0.013, 0.156565});
    CHECK(table.values == std::vector<std::vector<double>>{{0.0301, 0.0702, 0.5103}, {0.2104, 0.2905, 0.8806}});

    const Group* power = buffer->child("pin", "X")->children("internal_power").at(0);
    Table line = tavel::lib::read_table(*power->children("rise_power").at(0));
    CHECK(line.index_1 == std::vector<double>{0.01, 0.5, 1.5});
    CHECK(line.index_2.empty());
    CHECK(line.values == std::vector<std::vector<double>>{{0.0011, 0.0022, 0.0033}});
    Table scalar = tavel::lib::read_table(*power->children("fall_power").at(0));
    CHECK(scalar.index_1.empty());
    CHECK(scalar.values == std::vector<std::vector<double>>{{0.0}});

    std::cout << "liberty: kit_grid of the inverter and its refusals\n";
    Table grid = tavel::lib::kit_grid(library, "tavel_test_inv", "Y");
    CHECK(grid.index_1 == table.index_1);
    CHECK(grid.index_2 == table.index_2);
    CHECK_THROWS_WITH(tavel::lib::kit_grid(library, "tavel_test_nand2", "Y"), ContainsSubstring("no cell tavel_test_nand2"));
    CHECK_THROWS_WITH(tavel::lib::kit_grid(library, "tavel_test_inv", "Z"), ContainsSubstring("has no pin Z"));
    CHECK_THROWS_WITH(tavel::lib::kit_grid(library, "tavel_test_buf", "X"),
                      ContainsSubstring("pin X of cell tavel_test_buf has no timing group with a cell_rise table"));
}

TEST_CASE("garbled libraries are refused on the right line", "[liberty]") {
    for (const Refusal& expected : std::initializer_list<Refusal>{
             {"missing_semicolon.lib", 4, "missing \";\" after attribute area"},
             {"missing_complex_semicolon.lib", 4, "missing \";\" after attribute voltage_map"},
             {"extra_brace.lib", 8, "unbalanced \"}\""},
             {"unclosed_group.lib", 3, "cell (\"tavel_test_inv\") is not closed before end of file"},
             {"unterminated_string.lib", 5, "string is not closed on its line"},
             {"unexpected_token.lib", 3, "unexpected \":\" as the value of area"},
             {"specify_fa_garbled.lib", 151, "missing \";\" after attribute related_pin"},
         }) {
        std::cout << "liberty: " << expected.file << " must be refused\n";
        std::string message = refusal(expected.file);
        CHECK_THAT(message, StartsWith(liberty_case(expected.file) + ":" + std::to_string(expected.line) + ": "));
        CHECK_THAT(message, ContainsSubstring(expected.text));
    }

    std::cout << "liberty: end of file in a string and a comment, a stray backslash, no library\n";
    CHECK(text_refusal("library (x) {\n  a : \"open \\\n") == "inline:2: end of file inside a string");
    CHECK(text_refusal("library (x) {\n /* open\n\n") == "inline:2: comment is not closed before end of file");
    CHECK(text_refusal("library (x) {\n a : b \\ c ;\n}\n") == "inline:2: stray backslash that does not end the line");
    CHECK(text_refusal("// nothing\n") == "inline:2: no library group");
    CHECK(text_refusal("cell (x) {\n}\n") == "inline:1: expected library group, found \"cell\"");
    CHECK(text_refusal("library (x) {\n}\nlibrary (y) {\n}\n") ==
          "inline:3: unexpected \"library\" after the library group");
    CHECK(text_refusal("library (x) {\n a (b c) ;\n}\n") == "inline:2: unexpected \"c\" in the arguments of a");
}

TEST_CASE("tables that do not fill their indices are refused", "[liberty]") {
    std::cout << "liberty: short_row.lib has a values row one number short\n";
    Group short_row = tavel::lib::read_liberty(liberty_case("short_row.lib"));
    std::string message = table_refusal(first_cell_rise(short_row));
    CHECK_THAT(message, StartsWith("cell_rise at line 7: "));
    CHECK_THAT(message, ContainsSubstring("values row 2 has 2 numbers, expected 3"));

    std::cout << "liberty: not_a_number.lib has a letter O in a value\n";
    Group letter = tavel::lib::read_liberty(liberty_case("not_a_number.lib"));
    message = table_refusal(first_cell_rise(letter));
    CHECK_THAT(message, StartsWith("cell_rise at line 7: "));
    CHECK_THAT(message, ContainsSubstring("values entry \"0.29O5000000\" is not a number"));

    std::cout << "liberty: a missing row, an empty entry, index_2 alone, no values\n";
    Group missing_row = tavel::lib::parse_liberty(
        "library (x) {\n t () {\n index_1(\"1, 2\");\n index_2(\"1\");\n values(\"1\");\n }\n}\n", "inline");
    CHECK_THAT(table_refusal(missing_row.groups.at(0)), ContainsSubstring("values has 1 rows, expected 2"));
    Group empty_entry =
        tavel::lib::parse_liberty("library (x) {\n t () {\n index_1(\"1, , 3\");\n values(\"1, 2, 3\");\n }\n}\n", "inline");
    CHECK_THAT(table_refusal(empty_entry.groups.at(0)), ContainsSubstring("index_1 entry \"\" is not a number"));
    Group second_only =
        tavel::lib::parse_liberty("library (x) {\n t () {\n index_2(\"1, 2\");\n values(\"1, 2\");\n }\n}\n", "inline");
    CHECK_THAT(table_refusal(second_only.groups.at(0)), ContainsSubstring("index_2 without index_1"));
    Group no_values = tavel::lib::parse_liberty("library (x) {\n t () {\n index_1(\"1, 2\");\n }\n}\n", "inline");
    CHECK_THAT(table_refusal(no_values.groups.at(0)), ContainsSubstring("t at line 2: no values"));
}

TEST_CASE("a missing library file is refused", "[liberty]") {
    std::cout << "liberty: absent.lib does not exist\n";
    CHECK(refusal("absent.lib") == liberty_case("absent.lib") + ": cannot open");
}

TEST_CASE("the kit's typical library gives the full adder grid", "[liberty]") {
    const std::string path = kit_library("tt_025C_1v80");
    std::cout << "liberty: reading " << path << std::endl;
    REQUIRE(std::filesystem::exists(path));

    auto start = std::chrono::steady_clock::now();
    Group library = tavel::lib::read_liberty(path);
    std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - start;
    std::cout << "liberty: tt library parsed in " << seconds.count() << " s, " << library.children("cell").size()
              << " cells" << std::endl;
    CHECK(library.names == std::vector<std::string>{"sky130_fd_sc_hd__tt_025C_1v80"});
    CHECK(library.children("cell").size() == 428);

    std::cout << "liberty: sky130_fd_sc_hd__fa_1 COUT and SUM grids\n";
    const std::vector<double> slews{0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
    Table cout = tavel::lib::kit_grid(library, "sky130_fd_sc_hd__fa_1", "COUT");
    CHECK(cout.index_1 == slews);
    CHECK(cout.index_2 ==
          std::vector<double>{0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565});
    Table sum = tavel::lib::kit_grid(library, "sky130_fd_sc_hd__fa_1", "SUM");
    CHECK(sum.index_1 == slews);
    CHECK(sum.index_2 ==
          std::vector<double>{0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565});
    CHECK(sum.values.size() == 7);
    CHECK(sum.values.at(0).size() == 7);
}

TEST_CASE("the kit's slow library reads", "[liberty]") {
    const std::string path = kit_library("ss_100C_1v60");
    std::cout << "liberty: reading " << path << std::endl;
    REQUIRE(std::filesystem::exists(path));

    auto start = std::chrono::steady_clock::now();
    Group library = tavel::lib::read_liberty(path);
    std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - start;
    std::cout << "liberty: ss library parsed in " << seconds.count() << " s, " << library.children("cell").size()
              << " cells" << std::endl;
    CHECK(library.names == std::vector<std::string>{"sky130_fd_sc_hd__ss_100C_1v60"});

    Table grid = tavel::lib::kit_grid(library, "sky130_fd_sc_hd__fa_1", "COUT");
    CHECK(grid.index_1.size() == 7);
    CHECK(grid.index_2.size() == 7);
    CHECK(grid.values.size() == 7);
}
