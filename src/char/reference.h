// Comparison of a characterisation with a reference run
#pragma once

#include <string>
#include <vector>

#include "char/characterise.h"
#include "char/liberty.h"

namespace tavel::lib {

// The largest difference of one table kind between a reference and another
// run, as a share of its bound: 1 % of the reference or 1 ps, whichever is
// larger, for delays and transitions, and 2 % of the reference for internal
// energy and pin capacitance. `use` above 1 is past the bound.
struct Difference {
    std::string kind;        // cell_rise, cell_fall, rise_transition, fall_transition, energy, capacitance
    double use = 0;          // largest difference over its bound
    double reference = 0, other = 0;  // the two figures there, in the Liberty's units
    std::string where;       // cell, pins, sense, grid point and the side state of each run
    bool within() const { return use <= 1; }
};

// Compare every table entry and pin capacitance of `other` with `reference`,
// one Difference per kind in the order above. Where two entries use the
// bound equally, the first in the reference's order is named. Throws Error
// when a cell, pin, arc or table of the reference has no match in `other` or
// their indices differ.
std::vector<Difference> compare_runs(const std::vector<Cell>& reference, const std::vector<EntrySource>& reference_sources,
                                     const std::vector<Cell>& other, const std::vector<EntrySource>& other_sources);

}  // namespace tavel::lib
