// Magic .mag writer
#pragma once

#include <string>

#include "layout/builder.h"

namespace tavel {

// Render the routed cell as Magic .mag text on the 5 nm grid.
std::string write_mag(const CellLayout& layout, const route::Solution& solution);

}  // namespace tavel
