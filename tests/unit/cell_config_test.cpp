// Cell configuration tests
#include "core/error.h"
#include "netlist/cell_config.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <initializer_list>
#include <iostream>
#include <string>
#include <utility>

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

struct Refusal {
    const char* file;
    int line;
    const char* text;
};

// Check each refusal's line and text
void check_refusals(std::initializer_list<Refusal> refusals) {
    for (const Refusal& expected : refusals) {
        std::cout << "config: " << expected.file << " must be refused\n";
        std::string message = refusal(expected.file);
        CHECK_THAT(message, StartsWith(config_case(expected.file) + ":" + std::to_string(expected.line) + ": "));
        CHECK_THAT(message, ContainsSubstring(expected.text));
    }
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
    CHECK(config.limits.routing_candidates == 12);
    CHECK(config.limits.routing_rounds == 450);
    CHECK(config.limits.routing_rlimit == 250000000);
    CHECK(config.limits.extra_sites == 2);
    CHECK_FALSE(config.limits.allow_met1);
    CHECK_FALSE(config.limits.break_column);
    CHECK_FALSE(config.limits.narrow_signal);
    REQUIRE(config.sizing_groups.size() == 2);
    CHECK(config.sizing_groups[0].name == "carry_n");
    CHECK(config.sizing_groups[0].devices == std::vector<std::string>{"MN0", "MN1"});
    CHECK(config.sizing_groups[1].name == "output_p");
    CHECK(config.sizing_groups[1].devices == std::vector<std::string>{"MP8"});
    CHECK(config.placement_groups.empty());
}

TEST_CASE("configuration without a generator is refused", "[config]") {
    std::cout << "config: minimal.toml has no generator table\n";
    CHECK(refusal("minimal.toml") == config_case("minimal.toml") + ": generator is missing");
}

TEST_CASE("generator with only its required keys", "[config]") {
    std::cout << "config: minimal_generator.toml leaves out peer and groups\n";
    tavel::CellConfig config = tavel::read_cell_config(config_case("minimal_generator.toml"));
    CHECK(config.cell == "tavel_test_inv");
    CHECK(config.peer.empty());
    CHECK(config.pins.size() == 2);
    CHECK(config.limits.placement_deterministic_time == 30.0);
    CHECK(config.limits.routing_candidates == 8);
    CHECK(config.limits.routing_rounds == 600);
    CHECK(config.limits.routing_rlimit == 100000000);
    CHECK(config.limits.extra_sites == 0);
    CHECK(config.limits.allow_met1);
    CHECK(config.sizing_groups.empty());
    CHECK(config.placement_groups.empty());
}

TEST_CASE("limits at their upper edges are accepted", "[config]") {
    std::cout << "config: time_at_limit.toml takes the largest placement time\n";
    CHECK(tavel::read_cell_config(config_case("time_at_limit.toml")).limits.placement_deterministic_time == 10000.0);

    std::cout << "config: edge_values.toml takes an integer time and the largest counts\n";
    tavel::CellConfig config = tavel::read_cell_config(config_case("edge_values.toml"));
    CHECK(config.limits.placement_deterministic_time == 30.0);
    CHECK(config.limits.routing_candidates == 1000);
    CHECK(config.limits.routing_rounds == 10000);
    CHECK(config.limits.routing_rlimit == 4294967295LL);
    CHECK(config.limits.routing_met1_target == 100000);
    CHECK(config.limits.routing_wire_target == 100000);
    CHECK(config.limits.extra_sites == 100);
    CHECK(config.limits.allow_met1);
    CHECK(config.limits.break_column);
    CHECK(config.limits.narrow_signal);
}

TEST_CASE("limits at their lower edges are accepted", "[config]") {
    std::cout << "config: low_edge_values.toml takes a small time and the smallest counts\n";
    tavel::CellConfig config = tavel::read_cell_config(config_case("low_edge_values.toml"));
    CHECK(config.limits.placement_deterministic_time == 0.001);
    CHECK(config.limits.routing_candidates == 1);
    CHECK(config.limits.routing_rounds == 1);
    CHECK(config.limits.routing_rlimit == 1);
    CHECK(config.limits.routing_met1_target == 0);
    CHECK(config.limits.routing_wire_target == 0);
    CHECK(config.limits.extra_sites == 0);
    CHECK_FALSE(config.limits.allow_met1);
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
    check_refusals({
        {"unknown_key.toml", 3, "unknown key peers"},
        {"unknown_generator_key.toml", 19, "unknown key generator.routing_limit"},
        {"unknown_group_key.toml", 11, "unknown key sizing_group[0].step"},
    });
}

TEST_CASE("removed generator keys are refused", "[config]") {
    check_refusals({
        {"old_widen_key.toml", 19, "unknown key generator.max_widen_sites"},
        {"old_check_rlimit_key.toml", 19, "unknown key generator.routing_check_rlimit"},
        {"old_window_key.toml", 19, "unknown key generator.routing_window"},
        {"old_passes_key.toml", 19, "unknown key generator.routing_window_passes"},
        {"two_old_keys.toml", 16, "unknown key generator.routing_window"},
    });
}

TEST_CASE("missing generator keys are refused", "[config]") {
    check_refusals({
        {"missing_time.toml", 8, "generator.placement_deterministic_time is missing"},
        {"missing_candidates.toml", 8, "generator.routing_candidates is missing"},
        {"missing_rounds.toml", 8, "generator.routing_rounds is missing"},
        {"missing_rlimit.toml", 8, "generator.routing_rlimit is missing"},
        {"missing_met1_target.toml", 8, "generator.routing_met1_target is missing"},
        {"missing_wire_target.toml", 8, "generator.routing_wire_target is missing"},
        {"missing_extra_sites.toml", 8, "generator.extra_sites is missing"},
        {"missing_met1.toml", 8, "generator.allow_met1 is missing"},
        {"missing_break_column.toml", 8, "generator.break_column is missing"},
        {"missing_narrow_signal.toml", 8, "generator.narrow_signal is missing"},
        {"empty_generator.toml", 8, "generator.placement_deterministic_time is missing"},
    });
}

TEST_CASE("limits just past their edges are refused", "[config]") {
    check_refusals({
        {"zero_time.toml", 9, "generator.placement_deterministic_time must be above 0 and at most 10000"},
        {"negative_time.toml", 9, "generator.placement_deterministic_time must be above 0 and at most 10000"},
        {"infinite_time.toml", 9, "generator.placement_deterministic_time must be above 0 and at most 10000"},
        {"time_past_limit.toml", 9, "generator.placement_deterministic_time must be above 0 and at most 10000"},
        {"zero_candidates.toml", 10, "generator.routing_candidates must be 1 to 1000, found 0"},
        {"many_candidates.toml", 10, "generator.routing_candidates must be 1 to 1000, found 1001"},
        {"zero_rounds.toml", 11, "generator.routing_rounds must be 1 to 10000, found 0"},
        {"many_rounds.toml", 11, "generator.routing_rounds must be 1 to 10000, found 10001"},
        {"zero_rlimit.toml", 12, "generator.routing_rlimit must be 1 to 4294967295, found 0"},
        {"negative_rlimit.toml", 12, "generator.routing_rlimit must be 1 to 4294967295, found -1"},
        {"large_rlimit.toml", 12, "generator.routing_rlimit must be 1 to 4294967295, found 4294967296"},
        {"negative_met1_target.toml", 13, "generator.routing_met1_target must be 0 to 100000, found -1"},
        {"many_met1_target.toml", 13, "generator.routing_met1_target must be 0 to 100000, found 100001"},
        {"negative_wire_target.toml", 14, "generator.routing_wire_target must be 0 to 100000, found -1"},
        {"many_wire_target.toml", 14, "generator.routing_wire_target must be 0 to 100000, found 100001"},
        {"negative_extra_sites.toml", 15, "generator.extra_sites must be 0 to 100, found -1"},
        {"many_extra_sites.toml", 15, "generator.extra_sites must be 0 to 100, found 101"},
    });
}

TEST_CASE("values of the wrong type are refused", "[config]") {
    check_refusals({
        {"generator_not_table.toml", 3, "generator must be a table, found integer"},
        {"bad_time_type.toml", 9, "generator.placement_deterministic_time must be a number, found string"},
        {"fractional_rounds.toml", 11, "generator.routing_rounds must be an integer, found floating-point"},
        {"bad_type.toml", 12, "generator.routing_rlimit must be an integer, found string"},
        {"bad_boolean.toml", 16, "generator.allow_met1 must be true or false, found integer"},
        {"bad_break_column.toml", 17, "generator.break_column must be true or false, found string"},
        {"signal_without_met1.toml", 18, "generator.narrow_signal needs allow_met1"},
    });
}

TEST_CASE("bad pins and groups are refused", "[config]") {
    check_refusals({
        {"empty_group.toml", 10, "sizing_group[0].devices is empty"},
        {"shared_device.toml", 14, "sizing_group[1].devices names MN0, which is already sized"},
        {"twice_placed.toml", 14, "placement_group[1].devices names MN0, which is already placed"},
        {"bad_direction.toml", 5, "pins.A must be input or output, found inout"},
    });
}

TEST_CASE("missing cell and pins are refused", "[config]") {
    const std::pair<const char*, const char*> refusals[] = {
        {"missing_cell.toml", "cell is missing"},
        {"missing_pins.toml", "pins is missing"},
    };
    for (const auto& [file, text] : refusals) {
        std::cout << "config: " << file << " must be refused\n";
        CHECK(refusal(file) == config_case(file) + ": " + text);
    }
}
