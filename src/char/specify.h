// Verilog with specify delays
#pragma once

#include <string>

#include "char/liberty_reader.h"

namespace tavel::lib {

// Where each specify delay is taken: the table entry at index_1[slew] and
// index_2[load] of every cell_rise and cell_fall table of the output
struct GridPoint {
    int slew = 0;
    int load = 0;
};

// The module text of `module` (a hand-written functional model that ends with
// endmodule) with a specify block added before endmodule. For each output
// and each related input the path (IN => OUT) gets the rise and fall delays,
// each the largest entry at `point` over the timing groups of that pair, in
// ns. Throws Error when the cell, a pin's tables or the point are missing, or
// the module has no single endmodule.
//
// A latch's opening edge becomes an edge path to its output, each setup and
// hold pair of a pin a $setuphold, and a pulse width a $width, each with the
// largest entry of its table, so that a simulation flags every edge that
// the tables would. A comment above each line names its entry.
std::string add_specify(const std::string& module, const Group& library, const std::string& cell,
                        GridPoint point);

}  // namespace tavel::lib
