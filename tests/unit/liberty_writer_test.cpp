// Liberty writing
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <iostream>
#include <limits>

#include "char/liberty.h"
#include "char/liberty_reader.h"
#include "core/error.h"

using Catch::Matchers::ContainsSubstring;
using namespace tavel::lib;

namespace {

Table grid(double scale) {
    Table table;
    table.index_1 = {0.01, 0.1};
    table.index_2 = {0.0005, 0.005, 0.05};
    table.values = {{1 * scale, 2 * scale, 3 * scale}, {4 * scale, 5 * scale, 6 * scale}};
    return table;
}

Cell buffer() {
    Cell cell;
    cell.name = "tavel_test_buf";
    cell.area = 3.75;
    cell.leakage = {{"!A", 0.25}, {"A", 0.75}};
    cell.inputs = {{"A", 0.0021, 0.0019, false, {}, {}}};
    OutputPin pin;
    pin.name = "X";
    pin.function = "A";
    pin.max_capacitance = 0.05;
    pin.timing.push_back({"A", "positive_unate", grid(0.1), grid(0.2), grid(0.3), grid(0.4)});
    pin.power.push_back({"A", grid(0.001), grid(-0.001)});
    cell.outputs.push_back(pin);
    return cell;
}

}  // namespace

TEST_CASE("a written library reads back with its figures", "[liberty]") {
    std::cout << "liberty: write a buffer and read it back" << std::endl;
    Corner corner{"tt", "tavel_tt", 1.8, 25, "test library"};
    std::string text = write_liberty(corner, {buffer()});
    Group library = parse_liberty(text, "written");
    const Group* cell = library.child("cell", "tavel_test_buf");
    REQUIRE(cell);
    CHECK(cell->simple.at("area") == "3.7500000000");
    CHECK(cell->simple.at("cell_leakage_power") == "0.5000000000");
    const Group* input = cell->child("pin", "A");
    REQUIRE(input);
    CHECK(std::stod(input->simple.at("capacitance")) == 0.002);
    const Group* output = cell->child("pin", "X");
    REQUIRE(output);
    auto timing = output->children("timing");
    REQUIRE(timing.size() == 1);
    Table fall = read_table(*timing[0]->children("cell_fall").front());
    CHECK(fall.values[1][2] == 1.2);
    Table energy = read_table(*output->children("internal_power").front()->children("fall_power").front());
    CHECK(energy.values[0][0] == -0.001);
    CHECK(library.child("operating_conditions", "tt"));

    // Hold every table to a template of its own size, as ABC requires
    const Group* shape = library.child("lu_table_template", "delay_template_2x3");
    REQUIRE(shape);
    REQUIRE(shape->attribute("index_2"));
    CHECK(shape->attribute("index_2")->front() == "1, 2, 3");
    CHECK(timing[0]->children("cell_rise").front()->names.front() == "delay_template_2x3");
    CHECK(library.child("power_lut_template", "power_template_2x3"));
}

TEST_CASE("a table that does not fill its indices or a non-finite figure is refused", "[liberty]") {
    std::cout << "liberty: short row, NaN leakage, no pins" << std::endl;
    Corner corner{"tt", "tavel_tt", 1.8, 25, "test library"};
    Cell short_row = buffer();
    short_row.outputs[0].timing[0].cell_rise.values[1].pop_back();
    CHECK_THROWS_WITH(write_liberty(corner, {short_row}), ContainsSubstring("row 1 has 2 values for 3 loads"));
    Cell not_finite = buffer();
    not_finite.leakage[0].nanowatts = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS_WITH(write_liberty(corner, {not_finite}), ContainsSubstring("leakage is not finite"));
    Cell empty = buffer();
    empty.outputs.clear();
    CHECK_THROWS_WITH(write_liberty(corner, {empty}), ContainsSubstring("has no pins"));
}
