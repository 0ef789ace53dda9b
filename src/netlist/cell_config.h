// Cell configuration
#pragma once

#include <map>
#include <string>
#include <vector>

namespace tavel {

struct SizingGroup {
    std::string name;
    std::vector<std::string> devices;
};

struct GeneratorLimits {
    double placement_deterministic_time = 30.0;  // CP-SAT deterministic time units
    long long routing_rlimit = 400000000;        // z3 resource limit of a whole routing run
    long long routing_check_rlimit = 0;          // of one check for a cheaper routing; 0: none
    int routing_window = 0;                      // nm swept for cheaper routings; 0: none
    int routing_window_passes = 1;
    int max_widen_sites = 1;                     // extra sites tried before met1
    bool allow_met1 = true;
};

struct CellConfig {
    std::string cell;
    std::string peer;                            // nearest sky130_fd_sc_hd cell
    std::map<std::string, std::string> pins;     // signal pin -> input or output
    std::vector<SizingGroup> sizing_groups;
    std::vector<SizingGroup> placement_groups;   // placed apart, then joined; empty: one placement
    GeneratorLimits limits;
    std::string file;
};

// Read cells/NAME/NAME.toml. Unknown keys and bad values throw Error naming the file.
CellConfig read_cell_config(const std::string& path);

}  // namespace tavel
