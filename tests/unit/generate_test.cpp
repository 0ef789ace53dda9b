// Generator tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "core/error.h"
#include "layout/generate.h"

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
    CHECK(report.routing.selection_calls >= 1);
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
