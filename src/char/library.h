// Library views from characterisation
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "char/specify.h"

namespace tavel::lib {

struct LibrarySetup {
    std::vector<std::string> cells;
    std::string cells_dir = "cells";
    std::string build_dir = "build";         // extracted/, lef/ in, lib/ and verilog/ out
    std::string limits = "signoff/tavel.limits.toml";
    std::string pdk_root = "/opt/pdk";
    int transient_limit = 0;
    int cores = 1;
    GridPoint specify_point{2, 2};           // of the typical corner's tables
    std::string specify_corner = "tt";
};

// Characterise the cells at every corner of the limits file and write
// BUILD/lib/tavel_CORNER.lib and BUILD/verilog/CELL.v. Prints its transient
// count against the limit and its wall time.
void build_library(const LibrarySetup& setup, std::ostream& progress);

// Compare the maximum step of 5 ps with 1 ps on one transient of `cell` at
// the typical corner, grid point (3, 3), and print both
void step_check(const LibrarySetup& setup, const std::string& cell, std::ostream& out);

// The kit's Liberty file of a corner, such as sky130_fd_sc_hd__ss_100C_1v60.lib
std::string kit_liberty_path(const std::string& pdk_root, const std::string& process, double temp, double vdd);

}  // namespace tavel::lib
