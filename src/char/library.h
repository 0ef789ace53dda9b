// Library views from characterisation
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "char/characterise.h"
#include "char/specify.h"

namespace tavel::lib {

struct LibrarySetup {
    std::vector<std::string> cells;
    std::string cells_dir = "cells";
    std::string build_dir = "build";         // extracted/, lef/ in, lib/ and verilog/ out
    std::string limits = "signoff/tavel.limits.toml";
    std::string pdk_root = "/opt/pdk";
    std::string signoff_config = "signoff/tavel.toml";  // its [spice] options are set in every deck
    int transient_limit = 0;
    int job_transients = 0;
    int cores = 1;
    Method method;                           // the CI method unless changed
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

// Characterise `cell` at one corner by a reference method (every side
// state, 1 ps step) and by the CI method with its means added one at a time,
// characterise the whole library by the CI method, and write the
// comparison, the gain of each means and a projection to `report`
void reference_report(const LibrarySetup& setup, const std::string& cell, const std::string& corner,
                      const std::string& report, const std::string& command, const std::string& commit,
                      std::ostream& progress);

// Characterise `cell` and its kit peer, whose function is described in
// PEERS/PEER/PEER.v with its pins in the same order, in the same runs at
// every corner, and write their figures side by side to `report`, with the
// kit's own tables of the peer beside tavel's
void peer_report(const LibrarySetup& setup, const std::string& cell, const std::string& peers_dir,
                 const std::string& report, const std::string& command, const std::string& commit,
                 std::ostream& progress);

// The options of the [spice] table of a signoff configuration, as one line
// of name=value words. Throws Error on a missing file, table or key, a word
// that is not name=number, and a configuration without gmin or abstol.
std::string read_spice_options(const std::string& path);

// The kit's Liberty file of a corner, such as sky130_fd_sc_hd__ss_100C_1v60.lib
std::string kit_liberty_path(const std::string& pdk_root, const std::string& process, double temp, double vdd);

}  // namespace tavel::lib
