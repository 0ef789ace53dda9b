// Cell configuration tests
#include "core/error.h"
#include "netlist/cell_config.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <iostream>
#include <string>

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

std::string config_case(const std::string& name) {
    return std::string(TAVEL_SOURCE_DIR) + "/tests/cases/config/" + name;
}

// Return the refusal message, failing the test when the read succeeds
std::string refusal(const std::string& name) {
    try {
        tavel::read_cell_config(config_case(name));
    } catch (const tavel::Error& error) {
        std::cout << "  refused: " << error.what() << "\n";
        return error.what();
    }
    FAIL(name << " was accepted");
    return {};
}

}  // namespace

TEST_CASE("good configuration", "[config]") {
    std::cout << "config: good.toml sets every key\n";
    tavel::CellConfig config = tavel::read_cell_config(config_case("good.toml"));
    CHECK(config.file == config_case("good.toml"));
    CHECK(config.cell == "tavel_ama1_1");
    CHECK(config.peer == "sky130_fd_sc_hd__fa_1");
    CHECK(config.pins == std::map<std::string, std::string>{
                             {"A", "input"}, {"B", "input"}, {"CIN", "input"}, {"COUT", "output"}, {"SUM", "output"}});
    CHECK(config.limits.placement_deterministic_time == 12.5);
    CHECK(config.limits.routing_rlimit == 250000000);
    CHECK(config.limits.max_widen_sites == 2);
    CHECK_FALSE(config.limits.allow_met1);
    REQUIRE(config.sizing_groups.size() == 2);
    CHECK(config.sizing_groups[0].name == "carry_n");
    CHECK(config.sizing_groups[0].devices == std::vector<std::string>{"MN0", "MN1"});
    CHECK(config.sizing_groups[1].name == "output_p");
    CHECK(config.sizing_groups[1].devices == std::vector<std::string>{"MP8"});
}

TEST_CASE("minimal configuration takes the defaults", "[config]") {
    std::cout << "config: minimal.toml leaves peer, limits and groups at their defaults\n";
    tavel::CellConfig config = tavel::read_cell_config(config_case("minimal.toml"));
    tavel::GeneratorLimits defaults;
    CHECK(config.cell == "tavel_test_inv");
    CHECK(config.peer.empty());
    CHECK(config.pins.size() == 2);
    CHECK(config.limits.placement_deterministic_time == defaults.placement_deterministic_time);
    CHECK(config.limits.routing_rlimit == defaults.routing_rlimit);
    CHECK(config.limits.max_widen_sites == defaults.max_widen_sites);
    CHECK(config.limits.allow_met1 == defaults.allow_met1);
    CHECK(config.sizing_groups.empty());
}

TEST_CASE("limits at their edges are accepted", "[config]") {
    std::cout << "config: edge_values.toml takes an integer time, zero widening, the largest rlimits and windows\n";
    tavel::CellConfig config = tavel::read_cell_config(config_case("edge_values.toml"));
    CHECK(config.limits.placement_deterministic_time == 30.0);
    CHECK(config.limits.routing_rlimit == 4294967295LL);
    CHECK(config.limits.max_widen_sites == 0);
    CHECK(config.limits.routing_check_rlimit == 4294967295LL);
    CHECK(config.limits.routing_window == 1000000);
    CHECK(config.limits.routing_window_passes == 100);
}

TEST_CASE("placement groups are read apart from sizing groups", "[config]") {
    std::cout << "config: placement_groups.toml gives two placement groups and one sizing group\n";
    tavel::CellConfig config = tavel::read_cell_config(config_case("placement_groups.toml"));
    REQUIRE(config.placement_groups.size() == 2);
    CHECK(config.placement_groups[0].name == "a");
    CHECK(config.placement_groups[1].devices == std::vector<std::string>{"MP1", "MN1"});
    REQUIRE(config.sizing_groups.size() == 1);
    CHECK(config.sizing_groups[0].devices.size() == 4);
}

TEST_CASE("missing configuration file is refused", "[config]") {
    std::cout << "config: a file that does not exist cannot be opened\n";
    std::string path = config_case("absent.toml");
    CHECK_THROWS_WITH(tavel::read_cell_config(path), path + ": cannot open");
}

TEST_CASE("garbled configuration is refused", "[config]") {
    std::cout << "config: an unterminated string is a parse error\n";
    CHECK_THAT(refusal("garbled.toml"), StartsWith(config_case("garbled.toml") + ":2: "));
}

TEST_CASE("unknown keys are refused at every level", "[config]") {
    struct Refusal {
        const char* file;
        int line;
        const char* text;
    };
    const Refusal refusals[] = {
        {"unknown_key.toml", 3, "unknown key peers"},
        {"unknown_generator_key.toml", 9, "unknown key generator.routing_limit"},
        {"unknown_group_key.toml", 11, "unknown key sizing_group[0].step"},
    };
    for (const Refusal& expected : refusals) {
        std::cout << "config: " << expected.file << " must be refused\n";
        std::string message = refusal(expected.file);
        CHECK_THAT(message, StartsWith(config_case(expected.file) + ":" + std::to_string(expected.line) + ": "));
        CHECK_THAT(message, ContainsSubstring(expected.text));
    }
}

TEST_CASE("bad values are refused", "[config]") {
    struct Refusal {
        const char* file;
        const char* text;
    };
    const Refusal refusals[] = {
        {"bad_type.toml", "generator.routing_rlimit must be an integer, found string"},
        {"bad_boolean.toml", "generator.allow_met1 must be true or false, found integer"},
        {"zero_time.toml", "generator.placement_deterministic_time must be positive"},
        {"negative_rlimit.toml", "generator.routing_rlimit must be positive"},
        {"large_rlimit.toml", "generator.routing_rlimit must be at most 4294967295"},
        {"negative_widen.toml", "generator.max_widen_sites must be 0 or more"},
        {"large_check_rlimit.toml", "generator.routing_check_rlimit must be at most 4294967295"},
        {"zero_check_rlimit.toml", "generator.routing_check_rlimit must be positive"},
        {"zero_window.toml", "generator.routing_window must be 1 to 1000000 nm"},
        {"wide_window.toml", "generator.routing_window must be 1 to 1000000 nm"},
        {"zero_passes.toml", "generator.routing_window_passes must be 1 to 100"},
        {"many_passes.toml", "generator.routing_window_passes must be 1 to 100"},
        {"empty_group.toml", "sizing_group[0].devices is empty"},
        {"shared_device.toml", "sizing_group[1].devices names MN0, which is already sized"},
        {"twice_placed.toml", "placement_group[1].devices names MN0, which is already placed"},
        {"bad_direction.toml", "pins.A must be input or output, found inout"},
        {"missing_cell.toml", "cell is missing"},
        {"missing_pins.toml", "pins is missing"},
    };
    for (const Refusal& expected : refusals) {
        std::cout << "config: " << expected.file << " must be refused\n";
        std::string message = refusal(expected.file);
        CHECK_THAT(message, StartsWith(config_case(expected.file) + ":"));
        CHECK_THAT(message, ContainsSubstring(expected.text));
    }
}
