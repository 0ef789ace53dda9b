// Cell generation
#pragma once

#include <map>
#include <string>
#include <vector>

#include "netlist/cell_config.h"
#include "netlist/netlist.h"
#include "place/problem.h"
#include "route/router.h"

namespace tavel {

struct GenerateReport {
    std::string cell;
    Placement placement;
    int objects = 0;
    int sites = 0;          // placed width plus the attempt's added sites
    int width_nm = 0;
    int extra_sites = 0;
    bool met1_allowed = false;
    bool met1_used = false;
    int met1_cost = 0;
    int wire_cost = 0;
    int met1_length_nm = 0;  // centre lines of the chosen met1 segments
    std::string peer;
    route::Statistics routing;
    route::Limits limits;
    double deterministic_time_limit = 0;
    double placement_seconds = 0;
    double build_seconds = 0;
    double routing_seconds = 0;
    double write_seconds = 0;
    std::string attempt;    // the toml's one attempt and its result
};

// Device widths of each named sizing group in nm, in place of the CDL's
using GroupWidths = std::map<std::string, int>;

// Set every device of each named group to its width. A group the toml does not
// name, or a width outside the template's finger ranges, throws Error.
void apply_group_widths(Subckt& subckt, const CellConfig& config, const GroupWidths& widths);

// Place, route and write OUT/mag/CELL.mag. Throws Error on any failure. With
// first_routing, the toml's cost targets are not asked for, as in a sizing
// evaluation, and the first legal routing is kept.
GenerateReport generate_cell(const std::string& cells_dir, const std::string& cell,
                             const std::string& out_dir, const GroupWidths& widths = {},
                             bool first_routing = false);

}  // namespace tavel
