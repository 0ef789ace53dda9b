// Adder truth-table tests
#include <catch2/catch_test_macros.hpp>

#include <filesystem>
#include <iostream>
#include <map>

#include "core/error.h"
#include "netlist/truth_table.h"

using namespace tavel;
namespace fs = std::filesystem;

namespace {

std::string case_path(const std::string& name) {
    return std::string(TAVEL_SOURCE_DIR) + "/tests/cases/truth/" + name + ".v";
}

// Tables of the plan's truth-table section, A B CIN = 000 to 111
const std::map<std::string, AdderTable> kPlanned = {
    {"tavel_ama1_1", {"01000001", "00110111"}},
    {"tavel_ama3_1", {"11001000", "00110111"}},
    {"tavel_ama4_1", {"01010001", "00001111"}},
};

}  // namespace

TEST_CASE("every approximate adder differs from the exact adder", "[truth]") {
    int checked = 0;
    for (const auto& entry : fs::directory_iterator(std::string(TAVEL_SOURCE_DIR) + "/cells")) {
        std::string cell = entry.path().filename().string();
        if (cell.rfind("tavel_ama", 0) != 0) continue;
        AdderTable table = read_adder_table((entry.path() / (cell + ".v")).string(), cell);
        std::cout << cell << ": SUM " << table.sum << " COUT " << table.cout << ", differs at "
                  << describe_differences(table) << std::endl;
        CHECK(count_differences(table) >= 1);

        auto planned = kPlanned.find(cell);
        REQUIRE(planned != kPlanned.end());
        CHECK(table.sum == planned->second.sum);
        CHECK(table.cout == planned->second.cout);
        ++checked;
    }
    std::cout << checked << " approximate cells checked" << std::endl;
    CHECK(checked >= 1);
}

TEST_CASE("the reader counts differing rows", "[truth]") {
    std::cout << "exact tables give no difference, one changed SUM row gives one" << std::endl;
    AdderTable exact = read_adder_table(case_path("exact"), "exact");
    CHECK(exact.sum == kExactAdder.sum);
    CHECK(exact.cout == kExactAdder.cout);
    CHECK(count_differences(exact) == 0);
    CHECK(describe_differences(exact) == "none");

    AdderTable one = read_adder_table(case_path("onerow"), "onerow");
    CHECK(count_differences(one) == 1);
    CHECK(describe_differences(one) == "SUM at 100");
}

TEST_CASE("the reader refuses broken tables", "[truth]") {
    for (const char* name : {"twice", "missing", "garbled", "short"}) {
        std::cout << "refusing " << name << ".v" << std::endl;
        CHECK_THROWS_AS(read_adder_table(case_path(name), name), Error);
    }
    std::cout << "refusing a missing file and a missing primitive" << std::endl;
    CHECK_THROWS_AS(read_adder_table(case_path("absent"), "absent"), Error);
    CHECK_THROWS_AS(read_adder_table(case_path("exact"), "other"), Error);
}

TEST_CASE("the mirror adder is exact", "[truth]") {
    const std::string path = std::string(TAVEL_SOURCE_DIR) + "/cells/tavel_cma_1/tavel_cma_1.v";
    AdderTable table = read_adder_table(path, "tavel_cma_1");
    std::cout << "tavel_cma_1: SUM " << table.sum << " COUT " << table.cout << std::endl;
    CHECK(table.sum == kExactAdder.sum);
    CHECK(table.cout == kExactAdder.cout);
    CHECK(count_differences(table) == 0);
}
