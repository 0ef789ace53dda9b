// Generator tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <tuple>

#include "core/error.h"
#include "layout/builder.h"
#include "layout/generate.h"
#include "layout/widths.h"
#include "netlist/cdl.h"
#include "netlist/cell_config.h"

using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

const std::string kCases = std::string(TAVEL_SOURCE_DIR) + "/tests/cases/route";

// A fresh output folder per test under the build's temporary folder
fs::path scratch(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("tavel_generate_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    REQUIRE(in);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

TEST_CASE("an inverter routes in li1 at its own width", "[generate]") {
    std::cout << "generate: route_inv" << std::endl;
    fs::path out = scratch("inv");
    tavel::GenerateReport report = tavel::generate_cell(kCases, "route_inv", out.string());
    CHECK_THAT(report.attempt, ContainsSubstring("+0 sites, li1 only"));
    CHECK_THAT(report.attempt, ContainsSubstring("routed"));
    CHECK_FALSE(report.met1_used);
    CHECK(report.sites == report.placement.objective.sites);
    CHECK(fs::exists(out / "mag" / "route_inv.mag"));
}

TEST_CASE("the carry stage routes with met1 in its one attempt", "[generate]") {
    std::cout << "generate: route_carry" << std::endl;
    fs::path out = scratch("carry");
    tavel::GenerateReport report = tavel::generate_cell(kCases, "route_carry", out.string());
    CHECK_THAT(report.attempt, ContainsSubstring("+0 sites, li1 and met1"));
    CHECK(report.met1_used);
    CHECK(report.sites == report.placement.objective.sites);
    CHECK(report.routing.rounds >= 1);

    // Expect one z3 selection. The negotiated routing of the placement CP-SAT
    // returns with the mirror excluded does not pass the whole rule check, while
    // the mirrored placement's did and needed none; the router tests hold the
    // path without a call.
    CHECK(report.routing.selection_calls == 1);
}

TEST_CASE("the carry stage in li1 alone fails at its round count", "[generate]") {
    std::cout << "generate: route_carry_li" << std::endl;
    fs::path out = scratch("carry_li");
    try {
        tavel::generate_cell(kCases, "route_carry_li", out.string());
        FAIL("route_carry_li routed without met1");
    } catch (const tavel::Error& error) {
        std::string text = error.what();
        std::cout << "  " << text << std::endl;
        CHECK_THAT(text, ContainsSubstring("route route_carry_li"));
        CHECK_THAT(text, ContainsSubstring("round count of 30"));
        CHECK_THAT(text, ContainsSubstring("+1 sites, li1 only"));
    }
    CHECK_FALSE(fs::exists(out / "mag" / "route_carry_li.mag"));
}

TEST_CASE("two same-gate columns at the narrow pitch route", "[generate]") {
    std::cout << "generate: route_fingers" << std::endl;
    fs::path out = scratch("fingers");
    tavel::GenerateReport report = tavel::generate_cell(kCases, "route_fingers", out.string());

    // Expect both A columns 0.43 um apart across the supply contact
    REQUIRE(report.placement.columns.size() == 2);
    CHECK(report.placement.columns[0].gate == "A");
    CHECK(report.placement.columns[1].gate == "A");
    REQUIRE(report.placement.narrow.size() == 1);
    CHECK(report.placement.narrow[0]);
    CHECK(fs::exists(out / "mag" / "route_fingers.mag"));
}

TEST_CASE("two generations give byte-identical layout", "[generate]") {
    std::cout << "generate: route_carry twice" << std::endl;
    fs::path first = scratch("first"), second = scratch("second");
    tavel::generate_cell(kCases, "route_carry", first.string());
    tavel::generate_cell(kCases, "route_carry", second.string());
    std::string a = read_text(first / "mag" / "route_carry.mag");
    std::string b = read_text(second / "mag" / "route_carry.mag");
    CHECK(!a.empty());
    CHECK(a == b);
}

TEST_CASE("a missing cell folder is refused", "[generate]") {
    fs::path out = scratch("missing");
    CHECK_THROWS_AS(tavel::generate_cell(kCases, "route_nokit", out.string()), tavel::Error);
}

TEST_CASE("an output inverter at the kit's widths routes", "[generate][widths]") {
    std::cout << "generate: route_wide_and" << std::endl;
    fs::path out = scratch("wide_and");
    tavel::GenerateReport report = tavel::generate_cell(kCases, "route_wide_and", out.string());
    CHECK_THAT(report.attempt, ContainsSubstring("routed"));
    CHECK(report.routing.rounds == 2);
    CHECK(fs::exists(out / "mag" / "route_wide_and.mag"));
}

TEST_CASE("the wide case with every device at its largest one-finger width routes", "[generate][widths]") {
    std::cout << "generate: route_wide_and at nfet 0.65 um and pfet 1.00 um throughout" << std::endl;
    fs::path out = scratch("wide_and_largest");
    tavel::GroupWidths largest{{"nand_n", 650}, {"nand_p", 1000}, {"out_n", 650}, {"out_p", 1000}};
    tavel::GenerateReport report = tavel::generate_cell(kCases, "route_wide_and", out.string(), largest);
    CHECK_THAT(report.attempt, ContainsSubstring("routed"));
    CHECK(fs::exists(out / "mag" / "route_wide_and.mag"));
}

TEST_CASE("the wide case one round short of its routing fails", "[generate][widths]") {
    std::cout << "generate: route_wide_and_rounds" << std::endl;
    fs::path out = scratch("wide_and_rounds");
    try {
        tavel::generate_cell(kCases, "route_wide_and_rounds", out.string());
        FAIL("route_wide_and_rounds routed within 1 round");
    } catch (const tavel::Error& error) {
        std::string text = error.what();
        std::cout << "  " << text << std::endl;
        CHECK_THAT(text, ContainsSubstring("round count of 1"));
    }
    CHECK_FALSE(fs::exists(out / "mag" / "route_wide_and_rounds.mag"));
}

TEST_CASE("a group width between the finger ranges is refused with the device", "[generate][widths]") {
    fs::path out = scratch("wide_and_gap");
    for (const auto& [group, width, device, text] :
         {std::tuple<std::string, int, std::string, std::string>{"out_n", 660, "MN3", "nfet width 0.66 um"},
          {"out_n", 830, "MN3", "nfet width 0.83 um"},
          {"out_p", 1005, "MP3", "off the 10 nm grid"},
          {"nand_n", 410, "MN1", "nfet width 0.41 um"}}) {
        std::cout << "generate: " << group << " at " << width << " nm" << std::endl;
        try {
            tavel::generate_cell(kCases, "route_wide_and", out.string(), {{group, width}});
            FAIL(group + " at " + std::to_string(width) + " nm was taken");
        } catch (const tavel::Error& error) {
            std::string message = error.what();
            std::cout << "  " << message << std::endl;
            CHECK_THAT(message, ContainsSubstring(device));
            CHECK_THAT(message, ContainsSubstring(text));
        }
    }

    // Widths at the edges of both ranges are taken by the same path
    tavel::Netlist netlist = tavel::read_cdl(kCases + "/route_wide_and/route_wide_and.cdl");
    tavel::Subckt subckt = netlist.find("route_wide_and");
    tavel::CellConfig config = tavel::read_cell_config(kCases + "/route_wide_and/route_wide_and.toml");
    tavel::apply_group_widths(subckt, config, {{"out_n", 840}, {"out_p", 1000}});
    for (const auto& device : subckt.devices) {
        if (device.name == "MN3") CHECK(device.fingers == 2);
        if (device.name == "MP3") CHECK(device.fingers == 1);
    }
    CHECK_THROWS_WITH(tavel::apply_group_widths(subckt, config, {{"out_x", 420}}),
                      ContainsSubstring("no sizing group out_x"));
}

TEST_CASE("the corners of a sizing range", "[widths]") {
    tavel::Netlist netlist = tavel::read_cdl(kCases + "/route_wide_and/route_wide_and.cdl");
    const tavel::Subckt& subckt = netlist.find("route_wide_and");
    tavel::CellConfig config = tavel::read_cell_config(kCases + "/route_wide_and/route_wide_and.toml");

    // Committed, then each of the 4 groups at both ends, then all at each
    std::vector<tavel::WidthCorner> corners = tavel::width_corners(subckt, config);
    REQUIRE(corners.size() == 11);
    CHECK(corners[0].name == "committed");
    CHECK(corners[0].widths == tavel::GroupWidths{{"nand_n", 420}, {"nand_p", 420}, {"out_n", 650}, {"out_p", 1000}});
    CHECK(corners[1].name == "nand_n least");
    CHECK(corners[2].name == "nand_n largest");
    CHECK(corners[2].widths.at("nand_n") == 650);
    CHECK(corners[4].widths.at("nand_p") == 1000);
    CHECK(corners[5].widths.at("out_n") == 420);
    CHECK(corners[9].name == "all least");
    CHECK(corners[9].widths == tavel::GroupWidths{{"nand_n", 420}, {"nand_p", 420}, {"out_n", 420}, {"out_p", 420}});
    CHECK(corners[10].widths == tavel::GroupWidths{{"nand_n", 650}, {"nand_p", 1000}, {"out_n", 650}, {"out_p", 1000}});
    CHECK(tavel::describe_widths(corners[0].widths, corners[0].widths) == "as committed");
    CHECK(tavel::describe_widths(corners[9].widths, corners[0].widths) == "out_n 0.42, out_p 0.42");

    // A group of mixed polarity or of unequal widths has no one range
    tavel::CellConfig mixed = config;
    mixed.sizing_groups[0].devices.push_back("MP1");
    CHECK_THROWS_WITH(tavel::width_corners(subckt, mixed), ContainsSubstring("nand_n mixes nfet and pfet"));
    tavel::CellConfig unequal = config;
    unequal.sizing_groups[2].devices.push_back("MN1");
    CHECK_THROWS_WITH(tavel::width_corners(subckt, unequal), ContainsSubstring("at different widths"));
    tavel::CellConfig missing = config;
    missing.sizing_groups[3].devices.push_back("MP9");
    CHECK_THROWS_WITH(tavel::width_corners(subckt, missing), ContainsSubstring("MP9"));
    tavel::CellConfig none = config;
    none.sizing_groups.clear();
    CHECK_THROWS_WITH(tavel::width_corners(subckt, none), ContainsSubstring("no sizing group"));
}

TEST_CASE("a corner keeps its first legal routing whatever the cost targets", "[generate][widths]") {
    std::cout << "generate: route_wide_and_target, whose targets are 0" << std::endl;
    fs::path out = scratch("wide_and_target");
    CHECK_THROWS_WITH(tavel::generate_cell(kCases, "route_wide_and_target", out.string()),
                      ContainsSubstring("wire within 0"));
    for (const tavel::GroupWidths& widths :
         {tavel::GroupWidths{}, tavel::GroupWidths{{"nand_n", 650}, {"nand_p", 1000}}}) {
        tavel::GenerateReport report = tavel::generate_cell(kCases, "route_wide_and_target", out.string(), widths, true);
        std::cout << "  " << report.attempt << std::endl;
        CHECK(report.wire_cost > 0);
        CHECK(report.routing.selection_calls <= 1);
    }
}

TEST_CASE("the NPC band keeps npc.4 from every gate and encloses every poly contact", "[generate][widths]") {
    tavel::Netlist netlist = tavel::read_cdl(kCases + "/route_wide_and/route_wide_and.cdl");
    tavel::CellConfig config = tavel::read_cell_config(kCases + "/route_wide_and/route_wide_and.toml");
    for (const tavel::GroupWidths& widths :
         {tavel::GroupWidths{}, tavel::GroupWidths{{"nand_n", 650}, {"nand_p", 1000}},
          tavel::GroupWidths{{"out_n", 420}, {"out_p", 420}}}) {
        tavel::Subckt subckt = netlist.find("route_wide_and");
        tavel::apply_group_widths(subckt, config, widths);
        tavel::PlaceProblem problem = tavel::make_problem(subckt);
        tavel::Placement placement = tavel::place_cpsat(problem, tavel::PlaceLimits{});
        tavel::CellLayout layout = tavel::build_layout(subckt, config, problem, placement, 0, true);

        std::vector<tavel::route::Rect> gates, contacts;
        for (const auto& shapes : layout.drawn)
            for (const auto& shape : shapes) {
                if (shape.type == "scnmos" || shape.type == "scpmoshvt") gates.push_back(shape.rect);
                if (shape.type == "polycont") contacts.push_back(shape.rect);
            }
        REQUIRE(gates.size() == 6);
        REQUIRE_FALSE(contacts.empty());
        std::cout << "npc: " << layout.npc.size() << " pieces, " << contacts.size() << " poly contacts offered"
                  << std::endl;
        for (const auto& band : layout.npc)
            for (const auto& gate : gates) {
                int dx = std::max(band.x0 - gate.x1, gate.x0 - band.x1);
                int dy = std::max(band.y0 - gate.y1, gate.y0 - band.y1);
                CHECK(std::max(dx, dy) >= 90);
            }
        for (const auto& cut : contacts) {
            // Cover the contact grown by 0.10 um with the band's pieces
            int covered = cut.x0 - 100;
            for (const auto& band : layout.npc)
                if (band.y0 <= cut.y0 - 100 && band.y1 >= cut.y1 + 100 && band.x0 <= covered && band.x1 > covered)
                    covered = std::max(covered, band.x1);
            CHECK(covered >= cut.x1 + 100);
        }
    }
}
