// LEF macro sizes
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <iostream>
#include <string>

#include "core/error.h"
#include "layout/kit_lef.h"

using Catch::Matchers::ContainsSubstring;

namespace {

const std::string kPeers = std::string(TAVEL_SOURCE_DIR) + "/tests/cases/lef/peers.lef";

}  // namespace

TEST_CASE("macro sizes are read in nm", "[lef]") {
    std::cout << "lef: a wide and a narrow macro in both orders of the file" << std::endl;
    tavel::MacroSize wide = tavel::macro_size(kPeers, "tavel_test_wide");
    tavel::MacroSize narrow = tavel::macro_size(kPeers, "tavel_test_narrow");
    CHECK(wide.width_nm == 7360);
    CHECK(wide.height_nm == 2720);
    CHECK(narrow.width_nm == 460);
    CHECK(narrow.height_nm == 2720);
}

TEST_CASE("bad LEF input is refused", "[lef]") {
    std::cout << "lef: missing file, missing macro, garbled and negative SIZE, SIZE after a PIN" << std::endl;
    CHECK_THROWS_WITH(tavel::macro_size(kPeers + ".absent", "tavel_test_wide"), ContainsSubstring("cannot open"));
    CHECK_THROWS_WITH(tavel::macro_size(kPeers, "nokit_fa_1"), ContainsSubstring("no macro nokit_fa_1"));
    CHECK_THROWS_WITH(tavel::macro_size(kPeers, "tavel_test_garbled"),
                      ContainsSubstring("peers.lef:13: SIZE of tavel_test_garbled does not read"));
    CHECK_THROWS_WITH(tavel::macro_size(kPeers, "tavel_test_negative"), ContainsSubstring("is not positive"));
    CHECK_THROWS_WITH(tavel::macro_size(kPeers, "tavel_test_sizeless"),
                      ContainsSubstring("no SIZE in macro tavel_test_sizeless"));
}

TEST_CASE("the kit's full adder is 16 sites", "[lef]") {
    std::cout << "lef: sky130_fd_sc_hd__fa_1 in the kit" << std::endl;
    REQUIRE(std::filesystem::exists(tavel::kit_lef_path()));
    tavel::MacroSize size = tavel::macro_size(tavel::kit_lef_path(), "sky130_fd_sc_hd__fa_1");
    CHECK(size.width_nm == 16 * 460);
    CHECK(size.height_nm == 2720);
}
