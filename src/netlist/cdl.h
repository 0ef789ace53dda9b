// CDL reader
#pragma once

#include "netlist/netlist.h"

namespace tavel {

inline constexpr const char* kNfetModel = "sky130_fd_pr__nfet_01v8";
inline constexpr const char* kPfetModel = "sky130_fd_pr__pfet_01v8_hvt";

// Read a CDL file of .SUBCKT blocks with M (or X) lines for nfet_01v8 and
// pfet_01v8_hvt. Any problem throws Error("FILE:LINE: what").
Netlist read_cdl(const std::string& path);
Netlist parse_cdl(const std::string& text, const std::string& file_name);

// Number of fingers the template draws for a total width, or Error naming the
// device and width when the width falls outside every finger range:
//   nfet 420..650 nm on one finger, 840..1300 nm on two
//   pfet 420..1000 nm on one finger, 1010..2000 nm on two
int finger_count(Polarity polarity, int width_nm, const std::string& device_name);

struct FingerRanges {
    int one_low, one_high, two_low, two_high;
};
const FingerRanges& finger_ranges(Polarity polarity);

}  // namespace tavel
