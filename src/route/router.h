// In-cell routing
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "core/error.h"

namespace tavel::route {

// Coordinates are in nm; every rectangle is closed and axis-aligned.
struct Rect {
    int x0 = 0, y0 = 0, x1 = 0, y1 = 0;
};

// Diff holds every diffusion and PDiff the p-type part again. PolyLicon and
// DiffLicon are the licon cuts of poly and diffusion contacts. PinPad is the
// met1 pad that the block router drops on a chosen pin point.
enum class Layer { Diff, PDiff, Poly, PolyLicon, DiffLicon, Li, Mcon, Met1, PinPad };
inline constexpr int kLayerCount = 9;
const char* layer_name(Layer layer);
bool conducts(Layer layer);  // Poly, Li and Met1 join when shapes touch

struct Shape {
    Layer layer;
    Rect rect;
};

// Anything that can carry a net: a fixed terminal, a wire node or segment, a via,
// a poly contact, a pin point. A used object holds exactly one net.
struct Object {
    std::string name;
    std::vector<Shape> shapes;
    int fixed_net = -1;              // >= 0: always present with this net
    std::vector<int> allowed_nets;   // the nets that may use it, when not fixed
    int met1_cost = 0;               // first objective
    int wire_cost = 0;               // second objective
    bool pin_site = false;           // its li holds a point of the hd pin grid
};

// Spacing between shapes of two layers. A pair closer than `space` is legal only
// when both shapes are on the same conducting layer, belong to the same net and
// either touch or are bridged by a used object of that net that covers the gap.
// With `any_net` the pair is never legal, whatever the nets.
struct Rule {
    Layer a, b;
    int space;
    bool any_net;
    std::string name;  // rule number from the kit's manual
};

struct Net {
    std::string name;
    bool needs_pin = false;
    // Groups of alternatives: the net uses at least one object of each.
    std::vector<std::vector<int>> terminal_groups;
};

// Work limits, all counts
struct Limits {
    int candidates = 0;       // routes searched for each net in the first round
    int rounds = 0;           // negotiation rounds
    long long rlimit = 0;     // z3 resource limit of each selection call
    int met1_target = 0;      // most met1 cost of the chosen routing
    int wire_target = 0;      // most wire cost, with met1 within its target
};

struct Problem {
    std::string cell;
    std::vector<Object> objects;
    std::vector<Net> nets;
    std::vector<Rule> rules;
    // Least joint, per layer, between two touching shapes: a pair that overlaps only
    // at a corner by less than this would leave a neck, so it may never be used
    // together. Layers left out (or 0) join on any contact.
    std::vector<int> join_width = std::vector<int>(kLayerCount, 0);
    Limits limits;
    std::ostream* progress = nullptr;  // a line per round, when set
};

struct Statistics {
    int rounds = 0;
    int searches = 0;            // maze searches
    int rejected = 0;            // searched trees that failed the rule check
    int candidates = 0;          // distinct routes in the final pool
    int union_objects = 0;       // objects that some net may hold in the selection
    int selection_calls = 0;
    long long rlimit_total = 0;  // over every selection call
    long long rlimit_most = 0;   // of the largest call
    double generation_seconds = 0;
    double selection_seconds = 0;
    double negotiation_seconds = 0;  // of the rounds after the first selection
};

struct Solution {
    std::vector<int> net_of;   // per object: net index or -1
    int met1_cost = 0;         // within the met1 target, not least
    int wire_cost = 0;         // within the wire target
    Statistics statistics;
};

// Route every net: candidate routes per net from a negotiation without the pin
// pads, then z3 selection over the union of each net's candidates with every
// rule, within the met1 and then the wire target. Reaching
// the round count, an unknown z3 answer, an unsat answer at a target or a
// chosen routing that fails the rule check throws Error naming the cell, the
// part and the count.
Solution solve(const Problem& problem, const std::string& context = "");

class RuleTable;

// Drop, in object order, every used object whose net still passes the rule
// check without it, and return how many went
int prune(const RuleTable& rules, std::vector<int>& net_of);

// Geometry helpers shared with the builder and the tests
long long distance_squared(const Rect& a, const Rect& b);  // 0 when touching
bool touches(const Rect& a, const Rect& b);
bool joins(const Rect& a, const Rect& b, int width);  // touches without a neck under width

}  // namespace tavel::route
