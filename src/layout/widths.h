// Corners of a cell's sizing range
#pragma once

#include <string>
#include <vector>

#include "layout/generate.h"

namespace tavel {

struct WidthCorner {
    std::string name;
    GroupWidths widths;   // every sizing group's width in nm
};

// The committed widths, then each sizing group at the template's least and
// largest one-finger width with the others as committed, then all groups at
// the least and all at the largest. A group whose devices differ in polarity
// or committed width throws Error.
std::vector<WidthCorner> width_corners(const Subckt& subckt, const CellConfig& config);

// Group widths as "carry_n 0.42, out_p 1.00", or "as committed" when none differs
std::string describe_widths(const GroupWidths& widths, const GroupWidths& committed);

}  // namespace tavel
