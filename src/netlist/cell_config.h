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

// Every key is required, so that each cell states its one routing attempt
struct GeneratorLimits {
    double placement_deterministic_time = 0;  // CP-SAT deterministic time units
    int routing_candidates = 0;               // routes searched per net in a round
    int routing_rounds = 0;                   // selection rounds
    long long routing_rlimit = 0;             // z3 resource limit of each selection call
    int routing_met1_target = 0;              // most met1 cost of the routing
    int routing_wire_target = 0;              // most wire cost
    int extra_sites = 0;                      // sites added to the placed width
    bool allow_met1 = false;
    bool break_column = true;                 // a diffusion break keeps a free li1 column (1.46 um, else 1.24 um)
    bool narrow_signal = false;               // the 0.43 um pitch may hold one row's shared signal contact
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
