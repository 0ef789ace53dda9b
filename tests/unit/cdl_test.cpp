// CDL reader tests
#include "core/error.h"
#include "netlist/cdl.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <iostream>
#include <string>

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;
using tavel::Polarity;

namespace {

std::string cdl_case(const std::string& name) {
    return std::string(TAVEL_SOURCE_DIR) + "/tests/cases/cdl/" + name;
}

// Return the refusal message, failing the test when the read succeeds
std::string refusal(const std::string& name) {
    try {
        tavel::read_cdl(cdl_case(name));
    } catch (const tavel::Error& error) {
        std::cout << "  refused: " << error.what() << "\n";
        return error.what();
    }
    FAIL(name << " was accepted");
    return {};
}

const tavel::Device& only_device(const tavel::Netlist& netlist) {
    REQUIRE(netlist.subckts.size() == 1);
    REQUIRE(netlist.subckts[0].devices.size() == 1);
    return netlist.subckts[0].devices[0];
}

}  // namespace

TEST_CASE("good two-device cell", "[cdl]") {
    std::cout << "cdl: good.cdl gives one subckt with an nfet and a pfet\n";
    tavel::Netlist netlist = tavel::read_cdl(cdl_case("good.cdl"));
    const tavel::Subckt& cell = netlist.find("tavel_test_inv");
    CHECK(cell.line == 2);
    CHECK(cell.ports == std::vector<std::string>{"A", "Y", "VGND", "VNB", "VPB", "VPWR"});
    REQUIRE(cell.devices.size() == 2);

    const tavel::Device& nfet = cell.devices[0];
    CHECK(nfet.name == "MN0");
    CHECK(nfet.polarity == Polarity::N);
    CHECK(nfet.drain == "Y");
    CHECK(nfet.gate == "A");
    CHECK(nfet.source == "VGND");
    CHECK(nfet.bulk == "VNB");
    CHECK(nfet.model == tavel::kNfetModel);
    CHECK(nfet.width_nm == 650);
    CHECK(nfet.length_nm == 150);
    CHECK(nfet.fingers == 1);
    CHECK(nfet.line == 4);

    const tavel::Device& pfet = cell.devices[1];
    CHECK(pfet.name == "XP0");
    CHECK(pfet.polarity == Polarity::P);
    CHECK(pfet.model == tavel::kPfetModel);
    CHECK(pfet.width_nm == 1000);
    CHECK(pfet.length_nm == 150);
    CHECK(pfet.fingers == 1);
    CHECK(pfet.line == 6);
}

TEST_CASE("absent subckt is refused by find", "[cdl]") {
    std::cout << "cdl: find refuses a subckt that is not in the file\n";
    tavel::Netlist netlist = tavel::read_cdl(cdl_case("good.cdl"));
    CHECK_THROWS_AS(netlist.find("tavel_test_nand2"), tavel::Error);
}

TEST_CASE("continuation lines are joined", "[cdl]") {
    std::cout << "cdl: '+' lines extend ports and parameters\n";
    tavel::Netlist netlist = tavel::read_cdl(cdl_case("continuation.cdl"));
    const tavel::Subckt& cell = netlist.find("tavel_test_nand2");
    CHECK(cell.ports == std::vector<std::string>{"A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"});
    REQUIRE(cell.devices.size() == 4);
    CHECK(cell.devices[0].name == "MN0");
    CHECK(cell.devices[0].width_nm == 840);
    CHECK(cell.devices[0].fingers == 2);
    CHECK(cell.devices[0].line == 4);
    CHECK(cell.devices[1].line == 8);
}

TEST_CASE("missing file is refused", "[cdl]") {
    std::cout << "cdl: a file that does not exist cannot be opened\n";
    std::string path = cdl_case("absent.cdl");
    CHECK_THROWS_WITH(tavel::read_cdl(path), path + ": cannot open");
    std::cout << "cdl: a folder cannot be opened\n";
    CHECK_THROWS_WITH(tavel::read_cdl(cdl_case("")), cdl_case("") + ": cannot open");
}

TEST_CASE("garbled line is refused with its location", "[cdl]") {
    std::cout << "cdl: a resistor line is refused\n";
    std::string message = refusal("garbled.cdl");
    CHECK_THAT(message, StartsWith(cdl_case("garbled.cdl") + ":3: "));
    CHECK_THAT(message, ContainsSubstring("R1 A Y 1k"));
}

TEST_CASE("unknown device model is refused", "[cdl]") {
    std::cout << "cdl: a 5 V nfet model is refused\n";
    std::string message = refusal("unknown_model.cdl");
    CHECK_THAT(message, StartsWith(cdl_case("unknown_model.cdl") + ":3: "));
    CHECK_THAT(message, ContainsSubstring("MN0: unknown device model sky130_fd_pr__nfet_g5v0d10v5"));
}

TEST_CASE("nfet widths outside the finger ranges are refused", "[cdl]") {
    for (const char* width : {"0p36", "0p41", "0p66"}) {
        std::string name = std::string("nfet_") + width + ".cdl";
        std::cout << "cdl: " << name << " must be refused\n";
        std::string message = refusal(name);
        CHECK_THAT(message, StartsWith(cdl_case(name) + ":3: MN0: nfet width "));
        CHECK_THAT(message, ContainsSubstring("(0.42 to 0.65 um on one finger, 0.84 to 1.30 um on two)"));
    }
}

TEST_CASE("nfet widths at the finger range edges are built", "[cdl]") {
    std::cout << "cdl: nfet at 0.65 um is one finger\n";
    const tavel::Device& narrow = only_device(tavel::read_cdl(cdl_case("nfet_0p65.cdl")));
    CHECK(narrow.width_nm == 650);
    CHECK(narrow.fingers == 1);

    std::cout << "cdl: nfet at 0.84 um is two fingers\n";
    const tavel::Device& wide = only_device(tavel::read_cdl(cdl_case("nfet_0p84.cdl")));
    CHECK(wide.width_nm == 840);
    CHECK(wide.fingers == 2);
}

TEST_CASE("pfet widths around the finger step", "[cdl]") {
    std::cout << "cdl: pfet at 1.00 um is one finger\n";
    const tavel::Device& narrow = only_device(tavel::read_cdl(cdl_case("pfet_1p00.cdl")));
    CHECK(narrow.width_nm == 1000);
    CHECK(narrow.fingers == 1);

    std::cout << "cdl: pfet at 1.01 um is two fingers\n";
    const tavel::Device& wide = only_device(tavel::read_cdl(cdl_case("pfet_1p01.cdl")));
    CHECK(wide.width_nm == 1010);
    CHECK(wide.fingers == 2);

    std::cout << "cdl: pfet at 2.01 um must be refused\n";
    CHECK(refusal("pfet_2p01.cdl") ==
          cdl_case("pfet_2p01.cdl") +
              ":3: MP0: pfet width 2.01 um is outside the template's finger ranges "
              "(0.42 to 1.00 um on one finger, 1.01 to 2.00 um on two)");
}

TEST_CASE("length other than 0.15 um is refused", "[cdl]") {
    std::cout << "cdl: L = 0.18 um must be refused\n";
    std::string message = refusal("length_0p18.cdl");
    CHECK_THAT(message, StartsWith(cdl_case("length_0p18.cdl") + ":3: MN0: L 0.18 um"));
}

TEST_CASE("finger count at every range edge", "[cdl]") {
    struct Edge {
        Polarity polarity;
        int width_nm;
        int fingers;  // 0 when refused
    };
    const Edge edges[] = {
        {Polarity::N, 410, 0},  {Polarity::N, 420, 1},  {Polarity::N, 650, 1},  {Polarity::N, 651, 0},
        {Polarity::N, 660, 0},  {Polarity::N, 830, 0},  {Polarity::N, 839, 0},  {Polarity::N, 840, 2},
        {Polarity::N, 1300, 2}, {Polarity::N, 1310, 0}, {Polarity::P, 410, 0},  {Polarity::P, 420, 1},
        {Polarity::P, 1000, 1}, {Polarity::P, 1005, 0}, {Polarity::P, 1010, 2}, {Polarity::P, 2000, 2},
        {Polarity::P, 2010, 0}, {Polarity::N, 0, 0},    {Polarity::P, -420, 0},
    };
    for (const Edge& edge : edges) {
        std::cout << "cdl: " << (edge.polarity == Polarity::N ? "nfet " : "pfet ") << edge.width_nm << " nm, "
                  << (edge.fingers ? "fingers " + std::to_string(edge.fingers) : std::string("refused")) << "\n";
        if (edge.fingers)
            CHECK(tavel::finger_count(edge.polarity, edge.width_nm, "MX") == edge.fingers);
        else
            CHECK_THROWS_AS(tavel::finger_count(edge.polarity, edge.width_nm, "MX"), tavel::Error);
    }

    std::cout << "cdl: the finger error names device, polarity, width and ranges\n";
    CHECK_THROWS_WITH(tavel::finger_count(Polarity::N, 660, "MN3"),
                      "MN3: nfet width 0.66 um is outside the template's finger ranges "
                      "(0.42 to 0.65 um on one finger, 0.84 to 1.30 um on two)");
    CHECK_THROWS_WITH(tavel::finger_count(Polarity::N, 655, "MN3"), ContainsSubstring("width 0.655 um"));
}

TEST_CASE("structural errors are refused with their location", "[cdl]") {
    struct Refusal {
        const char* file;
        int line;
        const char* text;
    };
    const Refusal refusals[] = {
        {"lone_continuation.cdl", 2, "continuation line with nothing to continue"},
        {"outside.cdl", 2, "device MN0 outside .SUBCKT"},
        {"nested.cdl", 3, "nested .SUBCKT"},
        {"no_ends.cdl", 2, ".SUBCKT tavel_test_open has no .ENDS"},
        {"wrong_ends.cdl", 4, ".ENDS tavel_test_two does not close .SUBCKT tavel_test_one"},
        {"duplicate_device.cdl", 4, "duplicate device mn0 (first at line 3)"},
        {"duplicate_subckt.cdl", 4, "duplicate subckt tavel_test_same (first at line 2)"},
        {"too_few_fields.cdl", 3, "too few fields for MN0"},
    };
    for (const Refusal& expected : refusals) {
        std::cout << "cdl: " << expected.file << " must be refused at line " << expected.line << "\n";
        std::string message = refusal(expected.file);
        CHECK_THAT(message, StartsWith(cdl_case(expected.file) + ":" + std::to_string(expected.line) + ": "));
        CHECK_THAT(message, ContainsSubstring(expected.text));
    }
}

TEST_CASE("device parameter errors are refused", "[cdl]") {
    struct Refusal {
        const char* file;
        const char* text;
    };
    const Refusal refusals[] = {
        {"wrong_bulk.cdl", "MN0: nfet bulk VGND must be VNB"},
        {"off_grid.cdl", "MN0: width 0.425 um is off the 10 nm grid"},
        {"multiplier.cdl", "MN0: m=2 is not supported"},
        {"unknown_key.cdl", "MN0: unknown parameter nf"},
        {"missing_width.cdl", "MN0: w is missing"},
        {"bad_width.cdl", "MN0: w=420n is not a length in um"},
    };
    for (const Refusal& expected : refusals) {
        std::cout << "cdl: " << expected.file << " must be refused\n";
        std::string message = refusal(expected.file);
        CHECK_THAT(message, StartsWith(cdl_case(expected.file) + ":3: "));
        CHECK_THAT(message, ContainsSubstring(expected.text));
    }
}
