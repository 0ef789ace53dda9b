// ngspice runner tests
#include "core/error.h"
#include "sim/ngspice.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;
using tavel::sim::Result;
using tavel::sim::Run;

namespace fs = std::filesystem;

namespace {

const std::string kCases = std::string(TAVEL_SOURCE_DIR) + "/tests/cases/sim";

// Hand values for R = 1k and C = 1p: RC ln 2 and RC ln 9
constexpr double kDelay1k = 1e-9 * 0.69314718;
constexpr double kSlew1k = 1e-9 * 2.19722458;

std::string read_case(const std::string& name) {
    std::ifstream in(kCases + "/" + name);
    REQUIRE(in);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// Set the load of rc_delay.sp
std::string rc_deck(const std::string& load) {
    std::string deck = read_case("rc_delay.sp");
    size_t at = deck.find("rload=1k");
    REQUIRE(at != std::string::npos);
    return deck.replace(at, 8, "rload=" + load);
}

// Give every test process its own scratch folder, never in the source tree
fs::path scratch(const std::string& test) {
    fs::path folder = fs::temp_directory_path() / ("tavel_ngspice_test_" + test + "_" + std::to_string(getpid()));
    fs::remove_all(folder);
    return folder;
}

// Return the refusal message, failing the test when the run succeeds
std::string refusal(const Run& run, const fs::path& folder) {
    try {
        tavel::sim::run_deck(run, folder.string());
    } catch (const tavel::Error& error) {
        std::cout << "  refused: " << error.what() << "\n";
        return error.what();
    }
    FAIL(run.name << " was accepted");
    return {};
}

}  // namespace

TEST_CASE("ngspice reads two measures of an RC step", "[sim]") {
    std::cout << "sim: rc_delay.sp gives RC ln 2 delay and RC ln 9 slew\n";
    fs::path folder = scratch("two_measures");
    Result result = tavel::sim::run_deck({"rc_delay", read_case("rc_delay.sp"), {"d_rise", "t_slew"}}, folder.string());

    REQUIRE(result.values.size() == 2);
    CHECK_THAT(result.values.at("d_rise"), WithinRel(kDelay1k, 0.01));
    CHECK_THAT(result.values.at("t_slew"), WithinRel(kSlew1k, 0.01));
    CHECK(result.seconds > 0);
    CHECK(result.peak_kb > 0);
    CHECK(fs::exists(folder / "rc_delay.sp"));
    CHECK(fs::exists(folder / "rc_delay.log"));
    std::cout << "  d_rise " << result.values.at("d_rise") << " s, t_slew " << result.values.at("t_slew")
              << " s, peak " << result.peak_kb << " kB\n";
    fs::remove_all(folder);
}

TEST_CASE("ngspice returns only the expected measures", "[sim]") {
    std::cout << "sim: asking rc_delay.sp for d_rise alone leaves t_slew out\n";
    fs::path folder = scratch("expected_only");
    Result result = tavel::sim::run_deck({"rc_delay", read_case("rc_delay.sp"), {"d_rise"}}, folder.string());
    CHECK(result.values.size() == 1);
    CHECK(result.values.count("d_rise") == 1);
    fs::remove_all(folder);
}

TEST_CASE("ngspice fails a measure that never triggers", "[sim]") {
    std::cout << "sim: never_reached.sp measures a level the output never reaches\n";
    fs::path folder = scratch("never_triggers");
    std::string message = refusal({"never_reached", read_case("never_reached.sp"), {"d_rise", "d_high"}}, folder);
    CHECK_THAT(message, ContainsSubstring("never_reached"));
    CHECK_THAT(message, ContainsSubstring("d_high"));
    fs::remove_all(folder);
}

TEST_CASE("ngspice fails a measure the deck never prints", "[sim]") {
    std::cout << "sim: rc_delay.sp has no d_fall\n";
    fs::path folder = scratch("never_printed");
    std::string message = refusal({"rc_delay", read_case("rc_delay.sp"), {"d_rise", "d_fall"}}, folder);
    CHECK_THAT(message, ContainsSubstring("measure d_fall missing"));
    fs::remove_all(folder);
}

TEST_CASE("ngspice fails on an unknown device model", "[sim]") {
    std::cout << "sim: unknown_model.sp names a model no library defines\n";
    fs::path folder = scratch("unknown_model");
    std::string message = refusal({"unknown_model", read_case("unknown_model.sp"), {"v_out"}}, folder);
    CHECK_THAT(message, ContainsSubstring("unknown_model"));
    CHECK_THAT(message, ContainsSubstring("exit status"));
    fs::remove_all(folder);
}

TEST_CASE("ngspice fails on an error line even with exit status 0", "[sim]") {
    std::cout << "sim: control_error.sp has a syntax error in its control block\n";
    fs::path folder = scratch("control_error");
    std::string message = refusal({"control_error", read_case("control_error.sp"), {"d_rise"}}, folder);
    CHECK_THAT(message, ContainsSubstring("control_error"));
    CHECK_THAT(message, ContainsSubstring("ngspice reported"));
    fs::remove_all(folder);
}

TEST_CASE("ngspice refuses a missing netlist before it runs", "[sim]") {
    fs::path folder = scratch("missing_netlist");

    std::cout << "sim: missing_netlist.sp includes a cell netlist that is absent\n";
    std::string message = refusal({"missing_netlist", read_case("missing_netlist.sp"), {"v_y"}}, folder);
    CHECK_THAT(message, ContainsSubstring("missing_netlist"));
    CHECK_THAT(message, ContainsSubstring("missing netlist cells/tavel_missing_1.spice"));
    CHECK_FALSE(fs::exists(folder / "missing_netlist.log"));

    std::cout << "sim: missing_library.sp names an absent model library\n";
    message = refusal({"missing_library", read_case("missing_library.sp"), {"v_in"}}, folder);
    CHECK_THAT(message, ContainsSubstring("/nonexistent/tavel/sky130.lib.spice"));
    CHECK_FALSE(fs::exists(folder / "missing_library.log"));

    std::cout << "sim: rc_include.sp includes a netlist that is present\n";
    std::string deck = read_case("rc_include.sp");
    size_t at = deck.find("@CASES@");
    REQUIRE(at != std::string::npos);
    deck.replace(at, 7, kCases);
    Result result = tavel::sim::run_deck({"rc_include", deck, {"d_rise"}}, folder.string());
    CHECK_THAT(result.values.at("d_rise"), WithinRel(kDelay1k, 0.01));
    fs::remove_all(folder);
}

TEST_CASE("ngspice fails a measure printed as nan, inf or twice", "[sim]") {
    fs::path folder = scratch("bad_values");
    std::string deck = read_case("bad_values.sp");

    std::cout << "sim: bad_values.sp prints d_nan as nan\n";
    CHECK_THAT(refusal({"bad_values", deck, {"d_nan"}}, folder), ContainsSubstring("d_nan is not finite"));

    std::cout << "sim: bad_values.sp prints d_inf as -inf\n";
    CHECK_THAT(refusal({"bad_values", deck, {"d_inf"}}, folder), ContainsSubstring("d_inf is not finite"));

    std::cout << "sim: bad_values.sp prints d_cut as a number joined to a word\n";
    CHECK_THAT(refusal({"bad_values", deck, {"d_cut"}}, folder), ContainsSubstring("d_cut printed as 3.2Warning:"));

    std::cout << "sim: bad_values.sp prints d_twice with two values\n";
    CHECK_THAT(refusal({"bad_values", deck, {"d_twice"}}, folder), ContainsSubstring("d_twice printed twice"));

    std::cout << "sim: bad_values.sp prints d_same twice alike, which is accepted\n";
    Result result = tavel::sim::run_deck({"bad_values", deck, {"d_same"}}, folder.string());
    CHECK(result.values.at("d_same") == 3.0e-10);
    fs::remove_all(folder);
}

TEST_CASE("ngspice must be on PATH", "[sim]") {
    std::cout << "sim: a PATH without ngspice is refused\n";
    fs::path folder = scratch("no_ngspice");
    fs::create_directories(folder / "bin");
    const char* saved = std::getenv("PATH");
    std::string path = saved == nullptr ? "" : saved;
    setenv("PATH", (folder / "bin").c_str(), 1);
    std::string message;
    try {
        tavel::sim::run_deck({"rc_delay", read_case("rc_delay.sp"), {"d_rise"}}, (folder / "run").string());
    } catch (const tavel::Error& error) {
        message = error.what();
    }
    setenv("PATH", path.c_str(), 1);
    std::cout << "  refused: " << message << "\n";
    CHECK_THAT(message, ContainsSubstring("ngspice not found on PATH"));
    fs::remove_all(folder);
}

TEST_CASE("ngspice's warnings never reach a measure", "[sim]") {
    // split_output.sh stands in for ngspice: it prints a measure in two
    // writes with a warning on standard error between them, as ngspice's
    // 4096-byte blocks of output and its unbuffered warnings can
    std::cout << "sim: a measure printed in two writes around a warning\n";
    fs::path folder = scratch("split_output");
    fs::create_directories(folder / "bin");
    fs::copy_file(kCases + "/split_output.sh", folder / "bin" / "ngspice");
    fs::permissions(folder / "bin" / "ngspice", fs::perms::owner_all);
    const char* saved = std::getenv("PATH");
    std::string path = saved == nullptr ? "" : saved;
    setenv("PATH", ((folder / "bin").string() + ":" + path).c_str(), 1);
    std::string message;
    Result result;
    try {
        result = tavel::sim::run_deck({"split", "* split\n.end\n", {"q_leak"}}, (folder / "run").string());
    } catch (const tavel::Error& error) {
        message = error.what();
    }
    setenv("PATH", path.c_str(), 1);
    CHECK(message.empty());
    REQUIRE(result.values.count("q_leak") == 1);
    CHECK(result.values.at("q_leak") == 3.234401e-11);

    std::cout << "sim: an error line on standard error alone still fails the run\n";
    setenv("PATH", ((folder / "bin").string() + ":" + path).c_str(), 1);
    setenv("TAVEL_SPLIT_ERROR", "1", 1);
    message.clear();
    try {
        tavel::sim::run_deck({"split", "* split\n.end\n", {"q_leak"}}, (folder / "run").string());
    } catch (const tavel::Error& error) {
        message = error.what();
    }
    unsetenv("TAVEL_SPLIT_ERROR");
    setenv("PATH", path.c_str(), 1);
    std::cout << "  refused: " << message << "\n";
    CHECK_THAT(message, ContainsSubstring("ngspice reported \"Error: singular matrix\""));
    fs::remove_all(folder);
}

TEST_CASE("run_all keeps the input order", "[sim]") {
    fs::path root = scratch("run_all_order");
    std::vector<std::string> loads = {"1k", "2k", "3k"};
    std::vector<Run> runs;
    for (const std::string& load : loads) runs.push_back({"rc_" + load, rc_deck(load), {"d_rise"}});

    for (int pass = 0; pass < 2; ++pass) {
        std::cout << "sim: three RC loads on 2 workers, " << (pass == 0 ? "rising" : "falling") << " order\n";
        std::ostringstream progress;
        std::vector<Result> results = tavel::sim::run_all(runs, root.string(), 2, &progress);
        std::cout << progress.str();

        REQUIRE(results.size() == runs.size());
        for (size_t index = 0; index < runs.size(); ++index) {
            double ohms = std::stod(runs[index].name.substr(3)) * 1000;
            CHECK_THAT(results[index].values.at("d_rise"), WithinRel(ohms * 1e-12 * std::log(2.0), 0.01));
            CHECK_THAT(progress.str(), ContainsSubstring("sim: " + runs[index].name + " done in"));
        }
        CHECK_THAT(progress.str(), ContainsSubstring("(3 of 3)"));
        CHECK(fs::exists(root / "worker_0"));
        CHECK(fs::exists(root / "worker_1"));
        std::reverse(runs.begin(), runs.end());
    }
    fs::remove_all(root);
}

TEST_CASE("run_all throws the first failing run", "[sim]") {
    std::cout << "sim: a good deck, an unknown model and a control error on 2 workers\n";
    fs::path root = scratch("run_all_failure");
    std::vector<Run> runs = {{"rc_1k", rc_deck("1k"), {"d_rise"}},
                             {"model_b", read_case("unknown_model.sp"), {"v_out"}},
                             {"control_c", read_case("control_error.sp"), {"d_rise"}}};
    std::ostringstream progress;
    std::string message;
    try {
        tavel::sim::run_all(runs, root.string(), 2, &progress);
    } catch (const tavel::Error& error) {
        message = error.what();
    }
    std::cout << progress.str() << "  refused: " << message << "\n";
    CHECK_THAT(message, ContainsSubstring("model_b"));
    CHECK_THAT(progress.str(), ContainsSubstring("sim: model_b failed"));
    fs::remove_all(root);
}

TEST_CASE("job_count at its edges", "[sim]") {
    std::cout << "sim: job_count caps cores by memory and refuses bad arguments\n";
    CHECK(tavel::sim::job_count(8, 100, 400) == 4);
    CHECK(tavel::sim::job_count(8, 100, 399) == 3);
    CHECK(tavel::sim::job_count(2, 100, 1000000) == 2);
    CHECK(tavel::sim::job_count(1, 100, 1000000) == 1);
    CHECK(tavel::sim::job_count(8, 100, 99) == 1);
    CHECK_THROWS_AS(tavel::sim::job_count(0, 100, 400), tavel::Error);
    CHECK_THROWS_AS(tavel::sim::job_count(-1, 100, 400), tavel::Error);
    CHECK_THROWS_AS(tavel::sim::job_count(8, 0, 400), tavel::Error);
    CHECK_THROWS_AS(tavel::sim::job_count(8, -100, 400), tavel::Error);
    CHECK_THROWS_AS(tavel::sim::job_count(8, 100, 0), tavel::Error);
    CHECK_THROWS_AS(tavel::sim::job_count(8, 100, -400), tavel::Error);
}

TEST_CASE("available_memory_kb reads /proc/meminfo", "[sim]") {
    long available = tavel::sim::available_memory_kb();
    std::cout << "sim: MemAvailable is " << available << " kB\n";
    CHECK(available > 0);
}
