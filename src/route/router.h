// Track assignment with z3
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
// DiffLicon are the licon cuts of poly and diffusion contacts.
enum class Layer { Diff, PDiff, Poly, PolyLicon, DiffLicon, Li, Mcon, Met1 };
inline constexpr int kLayerCount = 8;
const char* layer_name(Layer layer);
bool conducts(Layer layer);  // Poly, Li and Met1 join when shapes touch

struct Shape {
    Layer layer;
    Rect rect;
};

// Anything that can carry a net: a fixed terminal, a wire node or segment, a via,
// a poly contact. A used object holds exactly one net.
struct Object {
    std::string name;
    std::vector<Shape> shapes;
    int fixed_net = -1;              // >= 0: always present with this net
    std::vector<int> allowed_nets;   // candidates only: the nets that may use it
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
    // Groups of alternatives: at least one object of each group is used by this net.
    std::vector<std::vector<int>> terminal_groups;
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
    long long rlimit = 0;        // total for the run; a run that reaches it fails
    long long check_rlimit = 0;  // budget of one check for a cheaper routing; 0: none
    int window_width = 0;        // nm; windows swept for cheaper routings first; 0: none
    int window_passes = 1;
    unsigned seed = 1;
    std::ostream* progress = nullptr;  // a line per solver phase, when set
};

struct Solution {
    std::vector<int> net_of;   // per object: net index or -1
    int met1_cost = 0;
    int wire_cost = 0;
    bool met1_least = false;  // z3 proved no routing has less met1
    bool wire_least = false;  // ... and none with that met1 has less wire
    long long rlimit_used = 0;
};

// An unsat result, thrown as its own type so that the generator can widen the
// cell or allow met1 and try again. Every other failure is a plain Error.
class Unsat : public Error {
public:
    Unsat(const std::string& what, long long used) : Error(what), rlimit_used(used) {}
    long long rlimit_used = 0;
};

// Solve with z3. sat: the cheapest assignment found, with met1_least and
// wire_least telling whether z3 proved it least. unsat: Error naming the cell and
// the widest channel given in `context` (thrown as Unsat). unknown on the first
// check or at the total rlimit: Error naming the rlimit. The model of a check
// that ended unknown is never read.
Solution solve(const Problem& problem, const std::string& context = "");

// Geometry helpers shared with the builder and the tests
long long distance_squared(const Rect& a, const Rect& b);  // 0 when touching
bool touches(const Rect& a, const Rect& b);
bool joins(const Rect& a, const Rect& b, int width);  // touches without a neck under width

}  // namespace tavel::route
