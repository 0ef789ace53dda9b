// Cell generation
#pragma once

#include <string>

#include "netlist/cell_config.h"
#include "netlist/netlist.h"
#include "place/problem.h"
#include "route/router.h"

namespace tavel {

struct GenerateReport {
    std::string cell;
    Placement placement;
    int sites = 0;          // final, after any widening
    int width_nm = 0;
    bool met1_used = false;
    int met1_cost = 0;
    int wire_cost = 0;
    long long rlimit_used = 0;   // summed over routing attempts
    long long rlimit = 0;
    double deterministic_time_limit = 0;
    std::vector<std::string> attempts;  // one line per routing attempt
};

// Place, route and write build/mag/CELL.mag. Throws Error on any failure.
GenerateReport generate_cell(const std::string& cells_dir, const std::string& cell,
                             const std::string& out_dir);

}  // namespace tavel
