// Build smoke test
#include <catch2/catch_test_macros.hpp>

TEST_CASE("test harness links") {
    CHECK(1 + 1 == 2);
}
