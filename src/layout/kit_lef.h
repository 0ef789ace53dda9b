// Macro sizes from a LEF library
#pragma once

#include <string>

namespace tavel {

struct MacroSize {
    int width_nm = 0;
    int height_nm = 0;
};

// The SIZE of MACRO `macro` in the LEF file at `path`. A missing file, a
// missing macro or a SIZE line that does not read as "SIZE w BY h ;" throws
// Error naming the file and line.
MacroSize macro_size(const std::string& path, const std::string& macro);

// The kit's sky130_fd_sc_hd LEF under PDK_ROOT
std::string kit_lef_path();

}  // namespace tavel
