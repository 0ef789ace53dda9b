// Specify writer tests
#include "char/liberty_reader.h"
#include "char/specify.h"
#include "core/error.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using Catch::Matchers::ContainsSubstring;
using tavel::lib::GridPoint;
using tavel::lib::Group;

namespace {

const std::string kCases = std::string(TAVEL_SOURCE_DIR) + "/tests/cases/liberty/";
const std::string kCell = "tavel_test_fa";

const std::string kModule = R"(module tavel_test_fa (A, B, CIN, COUT, SUM);
    input A, B, CIN;
    output COUT, SUM;

    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM = A ^ B ^ CIN;
endmodule
)";

std::string read_text(const std::string& path) {
    std::ifstream file(path);
    REQUIRE(file);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

struct Delay {
    double rise = -INFINITY;
    double fall = -INFINITY;
};

using Path = std::pair<std::string, std::string>;

std::string exact(double value) {
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
}

// Read the paths of the specify block back, noting every line that does not
// parse and every path whose comment does not name its pins and the point
std::map<Path, Delay> written_paths(const std::string& verilog, std::vector<std::string>& problems,
                                    GridPoint point) {
    static const std::regex path(R"(\s*\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);\s*)");
    static const std::regex comment(
        R"(\s*// cell_rise and cell_fall of (\w+) from (\w+), .* at index_1\[(\d+)\] .*, index_2\[(\d+)\] .* of \w+)");
    std::map<Path, Delay> paths;
    std::istringstream lines(verilog);
    std::string line, named;
    bool inside = false;
    bool seen = false;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (std::regex_match(line, std::regex(R"(\s*specify\s*)"))) {
            inside = seen = true;
        } else if (std::regex_match(line, std::regex(R"(\s*endspecify\s*)"))) {
            inside = false;
        } else if (inside && std::regex_match(line, match, comment)) {
            named = match[2].str() + " => " + match[1].str();
            if (std::stoi(match[3]) != point.slew || std::stoi(match[4]) != point.load)
                problems.push_back("comment names another point: " + line);
        } else if (inside && std::regex_match(line, match, path)) {
            Path key{match[1], match[2]};
            if (paths.count(key)) problems.push_back("path written twice: " + line);
            if (named != key.first + " => " + key.second) problems.push_back("path without its comment: " + line);
            named.clear();
            paths[key] = {std::stod(match[3]), std::stod(match[4])};
        } else if (inside) {
            problems.push_back("unparsed line: " + line);
        }
    }
    if (!seen) problems.push_back("no specify block");
    if (inside) problems.push_back("specify block is not closed");
    return paths;
}

// Compare the written delays with the largest table entries of the library
// at the point, for every path of every output
std::vector<std::string> mismatches(const std::string& verilog, const Group& library, const std::string& cell,
                                    GridPoint point) {
    std::vector<std::string> problems;
    std::map<Path, Delay> written = written_paths(verilog, problems, point);

    std::map<Path, Delay> expected;
    const Group* cell_group = library.child("cell", cell);
    REQUIRE(cell_group);
    for (const Group* pin : cell_group->children("pin")) {
        if (pin->simple.at("direction") != "output") continue;
        for (const Group* timing : pin->children("timing")) {
            Delay& delay = expected[{timing->simple.at("related_pin"), pin->names.at(0)}];
            auto rise = tavel::lib::read_table(*timing->children("cell_rise").at(0));
            auto fall = tavel::lib::read_table(*timing->children("cell_fall").at(0));
            delay.rise = std::max(delay.rise, rise.values.at(point.slew).at(point.load));
            delay.fall = std::max(delay.fall, fall.values.at(point.slew).at(point.load));
        }
    }

    for (const auto& [key, delay] : expected) {
        const std::string name = "(" + key.first + " => " + key.second + ")";
        auto found = written.find(key);
        if (found == written.end()) {
            problems.push_back(name + " is not written");
            continue;
        }
        if (std::abs(found->second.rise - delay.rise) > 1e-9)
            problems.push_back(name + " rise " + exact(found->second.rise) + " is not the table's " + exact(delay.rise));
        if (std::abs(found->second.fall - delay.fall) > 1e-9)
            problems.push_back(name + " fall " + exact(found->second.fall) + " is not the table's " + exact(delay.fall));
    }
    for (const auto& [key, delay] : written)
        if (!expected.count(key)) problems.push_back("(" + key.first + " => " + key.second + ") has no timing group");
    for (const std::string& problem : problems) std::cout << "  mismatch: " << problem << "\n";
    return problems;
}

// Return the cell_rise or cell_fall entry of the SUM timing group with this
// related pin and sense
double sum_entry(const Group& library, const std::string& input, const std::string& sense, const std::string& type,
                 GridPoint point) {
    for (const Group* timing : library.child("cell", kCell)->child("pin", "SUM")->children("timing"))
        if (timing->simple.at("related_pin") == input && timing->simple.at("timing_sense") == sense)
            return tavel::lib::read_table(*timing->children(type).at(0)).values.at(point.slew).at(point.load);
    FAIL("no " << sense << " timing group of SUM from " << input);
    return 0;
}

std::string refusal(const std::string& module, const Group& library, const std::string& cell, GridPoint point) {
    try {
        tavel::lib::add_specify(module, library, cell, point);
    } catch (const tavel::Error& error) {
        std::cout << "  refused: " << error.what() << "\n";
        return error.what();
    }
    FAIL("add_specify accepted the point (" << point.slew << ", " << point.load << ") of " << cell);
    return {};
}

size_t count(const std::string& text, const std::string& part) {
    size_t found = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++found;
    return found;
}

}  // namespace

TEST_CASE("every specify delay is its table entry", "[specify]") {
    Group library = tavel::lib::read_liberty(kCases + "specify_fa.lib");
    for (int slew = 0; slew < 2; ++slew) {
        for (int load = 0; load < 3; ++load) {
            std::cout << "specify: tavel_test_fa at slew " << slew << ", load " << load << "\n";
            std::string verilog = tavel::lib::add_specify(kModule, library, kCell, {slew, load});
            CHECK(mismatches(verilog, library, kCell, {slew, load}).empty());
        }
    }

    std::cout << "specify: block layout, path order and a delay below 0.0001 ns\n";
    std::string verilog = tavel::lib::add_specify(kModule, library, kCell, {0, 0});
    CHECK(verilog == "`timescale 1ns / 1ps\n" + kModule.substr(0, kModule.find("endmodule")) +
                         "    specify\n"
                         "        // cell_rise and cell_fall of COUT from A, the largest over its timing groups at "
                         "index_1[0] (0.01 ns), index_2[0] (0.0005 pF) of tavel_test_fa\n"
                         "        (A => COUT) = (0.1233581, 0.0000985);\n"
                         "        // cell_rise and cell_fall of COUT from B, the largest over its timing groups at "
                         "index_1[0] (0.01 ns), index_2[0] (0.0005 pF) of tavel_test_fa\n"
                         "        (B => COUT) = (0.1187342, 0.1304217);\n"
                         "        // cell_rise and cell_fall of COUT from CIN, the largest over its timing groups at "
                         "index_1[0] (0.01 ns), index_2[0] (0.0005 pF) of tavel_test_fa\n"
                         "        (CIN => COUT) = (0.1012763, 0.1155408);\n"
                         "        // cell_rise and cell_fall of SUM from A, the largest over its timing groups at "
                         "index_1[0] (0.01 ns), index_2[0] (0.0005 pF) of tavel_test_fa\n"
                         "        (A => SUM) = (0.2418306, 0.2236851);\n"
                         "        // cell_rise and cell_fall of SUM from B, the largest over its timing groups at "
                         "index_1[0] (0.01 ns), index_2[0] (0.0005 pF) of tavel_test_fa\n"
                         "        (B => SUM) = (0.2291635, 0.2360922);\n"
                         "        // cell_rise and cell_fall of SUM from CIN, the largest over its timing groups at "
                         "index_1[0] (0.01 ns), index_2[0] (0.0005 pF) of tavel_test_fa\n"
                         "        (CIN => SUM) = (0.1847206, 0.1798163);\n"
                         "    endspecify\n"
                         "endmodule\n");
}

TEST_CASE("the delay check fails on a changed entry and a garbled library", "[specify]") {
    const std::string text = read_text(kCases + "specify_fa.lib");
    Group library = tavel::lib::parse_liberty(text, "specify_fa.lib");
    const GridPoint point{1, 2};
    std::string verilog = tavel::lib::add_specify(kModule, library, kCell, point);
    REQUIRE(mismatches(verilog, library, kCell, point).empty());

    // Raise the larger SUM rise entry from A at the point by 0.1 ps
    std::cout << "specify: the largest SUM rise entry from A is raised in a copy of the library\n";
    REQUIRE(sum_entry(library, "A", "positive_unate", "cell_rise", point) == 0.5541491);
    REQUIRE(count(text, "0.5541491000") == 1);
    std::string changed = text;
    changed.replace(changed.find("0.5541491000"), 12, "0.5542491000");
    Group changed_library = tavel::lib::parse_liberty(changed, "specify_fa_changed.lib");
    std::vector<std::string> problems = mismatches(verilog, changed_library, kCell, point);
    REQUIRE(problems.size() == 1);
    CHECK_THAT(problems[0], ContainsSubstring("(A => SUM) rise"));

    // Lift the smaller SUM fall entry from B above the larger one
    std::cout << "specify: the smaller SUM fall entry from B is lifted above the larger one\n";
    REQUIRE(sum_entry(library, "B", "negative_unate", "cell_fall", point) == 0.5198503);
    REQUIRE(count(text, "0.5198503000") == 1);
    changed = text;
    changed.replace(changed.find("0.5198503000"), 12, "0.6198503000");
    problems = mismatches(verilog, tavel::lib::parse_liberty(changed, "specify_fa_changed.lib"), kCell, point);
    REQUIRE(problems.size() == 1);
    CHECK_THAT(problems[0], ContainsSubstring("(B => SUM) fall"));

    std::cout << "specify: specify_fa_garbled.lib cannot be checked\n";
    CHECK_THROWS_WITH(tavel::lib::read_liberty(kCases + "specify_fa_garbled.lib"),
                      ContainsSubstring("specify_fa_garbled.lib:151: missing \";\" after attribute related_pin"));
}

TEST_CASE("the larger of two timing groups is taken in either order", "[specify]") {
    Group library = tavel::lib::read_liberty(kCases + "specify_fa.lib");
    for (int slew = 0; slew < 2; ++slew) {
        for (int load = 0; load < 3; ++load) {
            const GridPoint point{slew, load};
            std::cout << "specify: SUM from A and B at slew " << slew << ", load " << load << "\n";
            std::vector<std::string> problems;
            std::map<Path, Delay> written =
                written_paths(tavel::lib::add_specify(kModule, library, kCell, point), problems, point);
            CHECK(problems.empty());
            const Delay from_a = written.at({"A", "SUM"});
            const Delay from_b = written.at({"B", "SUM"});

            // Rise from A is larger in the first group, fall in the second
            double first = sum_entry(library, "A", "positive_unate", "cell_rise", point);
            double second = sum_entry(library, "A", "negative_unate", "cell_rise", point);
            REQUIRE(first > second);
            CHECK(from_a.rise == first);
            first = sum_entry(library, "A", "positive_unate", "cell_fall", point);
            second = sum_entry(library, "A", "negative_unate", "cell_fall", point);
            REQUIRE(first < second);
            CHECK(from_a.fall == second);

            // Rise from B is larger in the second group, fall in the first
            first = sum_entry(library, "B", "positive_unate", "cell_rise", point);
            second = sum_entry(library, "B", "negative_unate", "cell_rise", point);
            REQUIRE(first < second);
            CHECK(from_b.rise == second);
            first = sum_entry(library, "B", "positive_unate", "cell_fall", point);
            second = sum_entry(library, "B", "negative_unate", "cell_fall", point);
            REQUIRE(first > second);
            CHECK(from_b.fall == first);
        }
    }
}

TEST_CASE("points past the table edge are refused", "[specify]") {
    Group library = tavel::lib::read_liberty(kCases + "specify_fa.lib");
    std::cout << "specify: the last entry (1, 2) is accepted\n";
    CHECK_NOTHROW(tavel::lib::add_specify(kModule, library, kCell, {1, 2}));

    std::cout << "specify: slew 2, load 3 and negative indices are refused\n";
    CHECK_THAT(refusal(kModule, library, kCell, {2, 0}), ContainsSubstring("point (slew 2, load 0) is outside the 2x3"));
    CHECK_THAT(refusal(kModule, library, kCell, {0, 3}), ContainsSubstring("point (slew 0, load 3) is outside the 2x3"));
    CHECK_THAT(refusal(kModule, library, kCell, {-1, 0}), ContainsSubstring("is outside"));
    CHECK_THAT(refusal(kModule, library, kCell, {0, -1}), ContainsSubstring("is outside"));
}

TEST_CASE("bad cells and modules are refused", "[specify]") {
    Group library = tavel::lib::read_liberty(kCases + "specify_fa.lib");
    std::cout << "specify: a missing cell, an untimed output, an arc without cell_fall\n";
    CHECK_THAT(refusal(kModule, library, "tavel_test_absent", {0, 0}), ContainsSubstring("no cell tavel_test_absent"));
    CHECK_THAT(refusal(kModule, library, "tavel_test_untimed", {0, 0}),
               ContainsSubstring("output Y of cell tavel_test_untimed has no timing groups"));
    CHECK_THAT(refusal(kModule, library, "tavel_test_fallless", {0, 0}), ContainsSubstring("has no cell_fall table"));

    std::cout << "specify: no endmodule, two endmodules, a 1 ps timescale, an existing specify block\n";
    const std::string open = kModule.substr(0, kModule.find("endmodule"));
    CHECK_THAT(refusal(open, library, kCell, {0, 0}), ContainsSubstring("0 endmodule keywords"));
    CHECK_THAT(refusal(kModule + kModule, library, kCell, {0, 0}), ContainsSubstring("2 endmodule keywords"));
    CHECK_THAT(refusal("`timescale 1ps / 1ps\n" + kModule, library, kCell, {0, 0}),
               ContainsSubstring("but the specify delays are in ns"));
    std::string twice = tavel::lib::add_specify(kModule, library, kCell, {0, 0});
    CHECK_THAT(refusal(twice, library, kCell, {0, 0}), ContainsSubstring("already has a specify block"));

    std::cout << "specify: a library in ps\n";
    std::string text = read_text(kCases + "specify_fa.lib");
    const std::string unit = "time_unit : \"1ns\"";
    REQUIRE(count(text, unit) == 1);
    text.replace(text.find(unit), unit.size(), "time_unit : \"1ps\"");
    CHECK_THAT(refusal(kModule, tavel::lib::parse_liberty(text, "specify_fa_ps.lib"), kCell, {0, 0}),
               ContainsSubstring("time_unit 1ps is not 1ns"));
}

TEST_CASE("the project's own model keeps its timescale", "[specify]") {
    const std::string path = std::string(TAVEL_SOURCE_DIR) + "/cells/tavel_ama1_1/tavel_ama1_1.v";
    std::cout << "specify: " << path << " with the test full adder arcs\n";
    const std::string module = read_text(path);
    REQUIRE(count(module, "`timescale 1ns / 1ps") == 1);

    Group library = tavel::lib::read_liberty(kCases + "specify_fa.lib");
    std::string verilog = tavel::lib::add_specify(module, library, kCell, {1, 1});
    CHECK(count(verilog, "`timescale") == 1);
    CHECK(verilog.rfind(module.substr(0, module.rfind("endmodule")), 0) == 0);
    CHECK_THAT(verilog, ContainsSubstring("    endspecify\nendmodule\n"));
    CHECK(mismatches(verilog, library, kCell, {1, 1}).empty());
}

TEST_CASE("the kit's full adder delays are its table entries", "[specify]") {
    const char* root = std::getenv("PDK_ROOT");
    const std::string path = std::string(root && *root ? root : "/opt/pdk") +
                             "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    std::cout << "specify: sky130_fd_sc_hd__fa_1 from " << path << "\n";
    Group library = tavel::lib::read_liberty(path);
    const std::string module = read_text(std::string(TAVEL_SOURCE_DIR) + "/cells/tavel_ama1_1/tavel_ama1_1.v");
    for (GridPoint point : {GridPoint{0, 0}, GridPoint{3, 3}, GridPoint{6, 6}}) {
        std::string verilog = tavel::lib::add_specify(module, library, "sky130_fd_sc_hd__fa_1", point);
        CHECK(mismatches(verilog, library, "sky130_fd_sc_hd__fa_1", point).empty());
        if (point.slew == 3) std::cout << verilog.substr(verilog.find("    specify"));
    }
    CHECK_THAT(refusal(module, library, "sky130_fd_sc_hd__fa_1", {7, 0}), ContainsSubstring("outside the 7x7"));
}
