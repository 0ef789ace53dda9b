// Cell layout builder
#pragma once

#include <string>
#include <vector>

#include "netlist/cell_config.h"
#include "netlist/netlist.h"
#include "place/problem.h"
#include "route/router.h"

namespace tavel {

// A rectangle of one Magic type, in nm.
struct DrawnShape {
    std::string type;
    route::Rect rect;
};

struct PinSite {
    std::string net;
    route::Rect rect;
};

struct CellLayout {
    std::string cell;
    int width = 0;
    int extra_sites = 0;
    bool met1_allowed = false;
    std::vector<std::string> ports;               // .subckt order
    std::vector<std::string> port_directions;     // input, output, power, ground
    route::Problem route;
    std::vector<std::vector<DrawnShape>> drawn;   // per route object
    std::vector<DrawnShape> frame;                // wells, transistors and other fixed art
    std::vector<route::Rect> npc;                 // NPC mask hints
    std::string widest_channel;                   // for unsat messages
};

// Turn a placement into the routing problem and the art around it.
CellLayout build_layout(const Subckt& subckt, const CellConfig& config,
                        const PlaceProblem& problem, const Placement& placement,
                        int extra_sites, bool allow_met1);

}  // namespace tavel
