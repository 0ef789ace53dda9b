// Reference comparison
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <iostream>

#include "char/reference.h"
#include "core/error.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace tavel::lib;

namespace {

Table table(double first, double second) { return {{0.01}, {0.001, 0.01}, {{first, second}}}; }

// One cell with one arc and one power arc, every figure given
Cell cell(double rise, double fall, double rise_slew, double fall_slew, double energy, double capacitance) {
    Cell made;
    made.name = "tavel_test";
    made.inputs.push_back({"A", capacitance, 0.004, false, {}, {}});
    OutputPin pin;
    pin.name = "X";
    pin.timing.push_back({"A", "positive_unate", table(0.2, rise), table(0.05, fall), table(0.3, rise_slew),
                          table(0.3, fall_slew)});
    pin.power.push_back({"A", table(0.010, energy), table(0.010, 0.010)});
    made.outputs.push_back(pin);
    return made;
}

const Difference& kind(const std::vector<Difference>& found, const std::string& name) {
    for (const Difference& difference : found)
        if (difference.kind == name) return difference;
    throw tavel::Error("no " + name);
}

}  // namespace

TEST_CASE("each bound just within and just past", "[reference]") {
    std::cout << "reference: 1 % of a 200 ps delay, 1 ps of a 50 ps one, 2 % of energy and capacitance" << std::endl;
    std::vector<Cell> reference{cell(0.2, 0.05, 0.3, 0.3, 0.010, 0.004)};

    auto within = compare_runs(reference, {}, {cell(0.20195, 0.05095, 0.30295, 0.29705, 0.01019, 0.004079)}, {});
    for (const Difference& difference : within) CHECK(difference.within());
    CHECK(kind(within, "cell_rise").use == Approx(0.975));
    CHECK(kind(within, "cell_fall").use == Approx(0.95));

    auto past = compare_runs(reference, {}, {cell(0.20205, 0.05105, 0.30305, 0.29695, 0.01021, 0.00409)}, {});
    for (const Difference& difference : past) CHECK_FALSE(difference.within());
    CHECK(kind(past, "energy").use == Approx(1.05));
    CHECK(kind(past, "capacitance").use == Approx(1.125));
}

TEST_CASE("the largest difference wins in either order", "[reference]") {
    std::cout << "reference: two cells with unequal differences, listed both ways" << std::endl;
    Cell small = cell(0.2010, 0.05, 0.3, 0.3, 0.010, 0.004), large = cell(0.2016, 0.05, 0.3, 0.3, 0.010, 0.004);
    small.name = "tavel_small";
    large.name = "tavel_large";
    Cell small_ref = cell(0.2, 0.05, 0.3, 0.3, 0.010, 0.004), large_ref = small_ref;
    small_ref.name = "tavel_small";
    large_ref.name = "tavel_large";
    std::vector<EntrySource> sources{{"tavel_large", "tt", "X", "A", "positive_unate", "cell_rise", 0, 1, 6}};

    auto forward = compare_runs({small_ref, large_ref}, sources, {small, large}, {});
    auto backward = compare_runs({large_ref, small_ref}, sources, {large, small}, {});
    for (const auto* found : {&forward, &backward}) {
        const Difference& rise = kind(*found, "cell_rise");
        CHECK(rise.use == Approx(0.8));
        CHECK_THAT(rise.where, ContainsSubstring("tavel_large A to X positive_unate cell_rise at (0, 1), state 6 and ?"));
    }
}

TEST_CASE("a missing or mismatched figure fails the comparison", "[reference]") {
    std::cout << "reference: a missing cell, arc and pin, other indices, a non-finite figure" << std::endl;
    Cell base = cell(0.2, 0.05, 0.3, 0.3, 0.010, 0.004);
    Cell renamed = base;
    renamed.name = "tavel_other";
    CHECK_THROWS_WITH(compare_runs({base}, {}, {renamed}, {}), ContainsSubstring("cell tavel_test is missing"));

    Cell no_arc = base;
    no_arc.outputs[0].timing[0].sense = "negative_unate";
    CHECK_THROWS_WITH(compare_runs({base}, {}, {no_arc}, {}), ContainsSubstring("is missing"));

    Cell no_pin = base;
    no_pin.inputs.clear();
    CHECK_THROWS_WITH(compare_runs({base}, {}, {no_pin}, {}), ContainsSubstring("pin A is missing"));

    Cell other_grid = base;
    other_grid.outputs[0].timing[0].cell_rise.index_2 = {0.001, 0.02};
    CHECK_THROWS_WITH(compare_runs({base}, {}, {other_grid}, {}), ContainsSubstring("other indices"));

    Cell not_finite = base;
    not_finite.outputs[0].timing[0].cell_fall.values[0][1] = std::nan("");
    CHECK_THROWS_WITH(compare_runs({base}, {}, {not_finite}, {}), ContainsSubstring("not finite"));

    CHECK_THROWS_WITH(compare_runs({}, {}, {base}, {}), ContainsSubstring("no cell"));
}
