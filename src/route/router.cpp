// Track assignment with z3
#include "route/router.h"

#include <z3++.h>

#include <algorithm>
#include <climits>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "core/error.h"

namespace tavel::route {

const char* layer_name(Layer layer) {
    switch (layer) {
        case Layer::Diff: return "diff";
        case Layer::PDiff: return "pdiff";
        case Layer::Poly: return "poly";
        case Layer::PolyLicon: return "poly licon";
        case Layer::DiffLicon: return "diff licon";
        case Layer::Li: return "li1";
        case Layer::Mcon: return "mcon";
        case Layer::Met1: return "met1";
    }
    return "unknown";
}

bool conducts(Layer layer) {
    return layer == Layer::Poly || layer == Layer::Li || layer == Layer::Met1;
}

long long distance_squared(const Rect& a, const Rect& b) {
    long long dx = std::max({0LL, (long long)a.x0 - b.x1, (long long)b.x0 - a.x1});
    long long dy = std::max({0LL, (long long)a.y0 - b.y1, (long long)b.y0 - a.y1});

    // Saturate rather than overflow on shapes far apart
    if (dx > INT_MAX || dy > INT_MAX) return LLONG_MAX;
    return dx * dx + dy * dy;
}

bool touches(const Rect& a, const Rect& b) {
    long long overlap_x = (long long)std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
    long long overlap_y = (long long)std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
    return overlap_x >= 0 && overlap_y >= 0 && (overlap_x > 0 || overlap_y > 0);
}

bool joins(const Rect& a, const Rect& b, int width) {
    long long ox = (long long)std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
    long long oy = (long long)std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
    if (ox < 0 || oy < 0 || (ox == 0 && oy == 0)) return false;
    bool inside_x = (a.x0 <= b.x0 && b.x1 <= a.x1) || (b.x0 <= a.x0 && a.x1 <= b.x1);
    bool inside_y = (a.y0 <= b.y0 && b.y1 <= a.y1) || (b.y0 <= a.y0 && a.y1 <= b.y1);
    if (inside_x && (oy > 0 || ox >= width)) return true;
    if (inside_y && (ox > 0 || oy >= width)) return true;
    if (ox == 0) return oy >= width;
    if (oy == 0) return ox >= width;
    return ox >= width && oy >= width;
}

namespace {

struct Gap {
    Layer layer;
    Rect rect;
};

auto gap_key(const Gap& gap) {
    return std::make_tuple((int)gap.layer, gap.rect.x0, gap.rect.y0, gap.rect.x1, gap.rect.y1);
}

// Two objects close enough to interact
struct Contact {
    int first = 0, second = 0;
    bool adjacent = false;   // shapes touch on a conducting layer
    bool exclusive = false;  // never both used
    bool same_net = false;   // both used only with one net
    std::vector<Gap> gaps;   // each must be covered when both hold one net
    std::vector<std::vector<int>> bridges;  // per gap, the objects covering it
};

struct ShapeRef {
    int object;
    Layer layer;
    Rect rect;
};

// Take the facing strip where the projections overlap, else the corner box
Rect gap_between(const Rect& a, const Rect& b) {
    auto span = [](int a0, int a1, int b0, int b1) -> std::pair<int, int> {
        if (a1 < b0) return {a1, b0};
        if (b1 < a0) return {b1, a0};
        return {std::max(a0, b0), std::min(a1, b1)};
    };
    auto [x0, x1] = span(a.x0, a.x1, b.x0, b.x1);
    auto [y0, y1] = span(a.y0, a.y1, b.y0, b.y1);
    return {x0, y0, x1, y1};
}

bool covers(const Rect& outer, const Rect& inner) {
    return outer.x0 <= inner.x0 && outer.x1 >= inner.x1 && outer.y0 <= inner.y0 &&
           outer.y1 >= inner.y1;
}

std::string headed(const Problem& problem, const std::string& message) {
    std::string cell = problem.cell.empty() ? "(unnamed cell)" : problem.cell;
    return "route " + cell + ": " + message;
}

[[noreturn]] void refuse(const Problem& problem, const std::string& message) {
    throw Error(headed(problem, message));
}

void validate(const Problem& problem) {
    int net_count = (int)problem.nets.size();
    int object_count = (int)problem.objects.size();
    if (problem.rlimit <= 0) refuse(problem, "no rlimit given");
    if (problem.rlimit > (long long)UINT_MAX)
        refuse(problem, "rlimit " + std::to_string(problem.rlimit) + " is above z3's limit of " +
                            std::to_string(UINT_MAX));
    if (problem.window_width < 0 || problem.window_passes < 1)
        refuse(problem, "window of " + std::to_string(problem.window_width) + " nm and " +
                            std::to_string(problem.window_passes) + " passes");
    if (problem.check_rlimit < 0 || problem.check_rlimit > (long long)UINT_MAX)
        refuse(problem, "check rlimit " + std::to_string(problem.check_rlimit) + " is outside 0 to " +
                            std::to_string(UINT_MAX));
    for (const Object& object : problem.objects) {
        if (object.fixed_net < -1 || object.fixed_net >= net_count)
            refuse(problem, "object " + object.name + " has fixed net " +
                                std::to_string(object.fixed_net) + " out of range");
        for (int net : object.allowed_nets)
            if (net < 0 || net >= net_count)
                refuse(problem, "object " + object.name + " allows net " + std::to_string(net) +
                                    " out of range");
        if (object.met1_cost < 0 || object.wire_cost < 0)
            refuse(problem, "object " + object.name + " has a negative cost");
        for (const Shape& shape : object.shapes)
            if (shape.rect.x0 > shape.rect.x1 || shape.rect.y0 > shape.rect.y1)
                refuse(problem, "object " + object.name + " has an inverted " +
                                    layer_name(shape.layer) + " rectangle");
    }
    for (const Net& net : problem.nets)
        for (const auto& group : net.terminal_groups)
            for (int index : group)
                if (index < 0 || index >= object_count)
                    refuse(problem, "net " + net.name + " names terminal object " +
                                        std::to_string(index) + " out of range");
    for (const Rule& rule : problem.rules)
        if (rule.space <= 0)
            refuse(problem, "rule " + rule.name + " has space " + std::to_string(rule.space));
}

// One net's view of the objects it may use, under local indices
struct NetGraph {
    std::vector<int> objects;                      // local to global index
    std::vector<int> first, next;                  // neighbours, compressed rows
    std::vector<std::optional<z3::expr>> literal;  // choice Boolean, none when fixed
    std::vector<std::vector<int>> needs;           // sets of which one must be reached
    int root = -1;                                 // local index of a fixed root

    // Search state
    std::vector<signed char> state;  // -1 open, 0 excluded, 1 used
    std::vector<char> reach, witness;
    std::vector<int> parent;
    int anchor = -1;
    bool current = false;
};

// Connectivity as a z3 theory. Every used object of a net must reach the
// net's anchor (its fixed root, else its first used object) through objects
// that may still hold the net, and so must one object of every need. A
// failure is explained by the excluded objects that cut it off.
class Connectivity : public z3::user_propagator_base {
public:
    Connectivity(z3::solver& solver, std::vector<NetGraph> graphs);

    void push() override { limits_.push_back(trail_.size()); }
    void pop(unsigned scopes) override;
    user_propagator_base* fresh(z3::context&) override { return this; }
    void fixed(const z3::expr& literal, const z3::expr& value) override;
    void final() override;

private:
    bool check(int net);

    z3::context& ctx_;
    std::vector<NetGraph> graphs_;
    std::vector<std::pair<int, int>> slot_of_;  // by ast id: net and local index, or -1
    std::vector<std::pair<int, int>> trail_;
    std::vector<size_t> limits_;

    // Scratch space
    std::vector<int> queue_, far_;
    std::vector<char> mark_, seen_;
};

Connectivity::Connectivity(z3::solver& solver, std::vector<NetGraph> graphs)
    : z3::user_propagator_base(&solver), ctx_(solver.ctx()), graphs_(std::move(graphs)) {
    size_t largest = 0;
    for (int n = 0; n < (int)graphs_.size(); ++n) {
        NetGraph& graph = graphs_[n];
        largest = std::max(largest, graph.objects.size());
        for (int i = 0; i < (int)graph.objects.size(); ++i)
            if (graph.literal[i]) {
                unsigned id = graph.literal[i]->id();
                if (id >= slot_of_.size()) slot_of_.resize(id + 1, {-1, -1});
                slot_of_[id] = {n, i};
                add(*graph.literal[i]);
            }
    }
    mark_.assign(largest, 0);
    register_fixed();
    register_final();
}

void Connectivity::pop(unsigned scopes) {
    size_t target = limits_[limits_.size() - scopes];
    limits_.resize(limits_.size() - scopes);
    while (trail_.size() > target) {
        auto [net, index] = trail_.back();
        trail_.pop_back();
        graphs_[net].state[index] = -1;
        graphs_[net].current = false;
    }
}

void Connectivity::fixed(const z3::expr& literal, const z3::expr& value) {
    unsigned id = literal.id();
    if (id >= slot_of_.size() || slot_of_[id].first < 0) return;
    auto [net, index] = slot_of_[id];
    NetGraph& graph = graphs_[net];
    bool used = value.is_true();
    graph.state[index] = used ? 1 : 0;
    trail_.push_back({net, index});

    // Skip the search while the witness paths of the last one stay intact
    if (graph.current) {
        if (graph.anchor < 0 && !used) return;
        if (!used && !graph.witness[index]) {
            graph.reach[index] = 0;
            return;
        }
        if (used && graph.anchor >= 0 && graph.reach[index]) {
            bool intact = true;
            for (int at = index; at >= 0 && !graph.witness[at]; at = graph.parent[at])
                intact &= graph.reach[at] && graph.state[at] != 0;
            if (intact) {
                for (int at = index; at >= 0 && !graph.witness[at]; at = graph.parent[at])
                    graph.witness[at] = 1;
                return;
            }
        }
    }
    check(net);
}

void Connectivity::final() {
    for (int n = 0; n < (int)graphs_.size(); ++n) {
        graphs_[n].current = false;
        if (!check(n)) return;
    }
}

// Walk the net from its anchor; on success keep the paths that matter, else
// raise a conflict on the smaller of the two rings around the cut
bool Connectivity::check(int net) {
    NetGraph& graph = graphs_[net];
    int size = (int)graph.objects.size();
    int anchor = graph.root;
    for (int i = 0; anchor < 0 && i < size; ++i)
        if (graph.state[i] == 1) anchor = i;
    graph.anchor = anchor;
    graph.current = true;
    std::fill(graph.reach.begin(), graph.reach.end(), 0);
    if (anchor < 0) return true;

    // Walk over objects that may hold the net
    queue_.assign(1, anchor);
    graph.reach[anchor] = 1;
    graph.parent[anchor] = -1;
    for (size_t head = 0; head < queue_.size(); ++head) {
        int at = queue_[head];
        for (int e = graph.first[at]; e < graph.first[at + 1]; ++e) {
            int next = graph.next[e];
            if (!graph.reach[next] && graph.state[next] != 0) {
                graph.reach[next] = 1;
                graph.parent[next] = at;
                queue_.push_back(next);
            }
        }
    }

    // Look for a used object or a need left outside
    int stray = -1;
    for (int i = 0; i < size && stray < 0; ++i)
        if (graph.state[i] == 1 && !graph.reach[i] && graph.literal[i]) stray = i;
    int starved = -1;
    for (size_t k = 0; stray < 0 && starved < 0 && k < graph.needs.size(); ++k) {
        bool reached = false;
        for (int i : graph.needs[k]) reached |= graph.reach[i] != 0;
        if (!reached) starved = (int)k;
    }

    if (stray < 0 && starved < 0) {
        std::fill(graph.witness.begin(), graph.witness.end(), 0);
        auto keep = [&](int i) {
            for (int at = i; at >= 0 && !graph.witness[at]; at = graph.parent[at]) graph.witness[at] = 1;
        };
        keep(anchor);
        for (int i = 0; i < size; ++i)
            if (graph.state[i] == 1) keep(i);
        for (const auto& need : graph.needs)
            for (int i : need)
                if (graph.reach[i]) {
                    keep(i);
                    break;
                }
        return true;
    }

    // Collect the excluded objects bordering a region
    auto ring_of = [&](const std::vector<int>& region) {
        std::vector<int> ring;
        for (int at : region)
            for (int e = graph.first[at]; e < graph.first[at + 1]; ++e) {
                int next = graph.next[e];
                if (graph.state[next] == 0 && !mark_[next]) {
                    mark_[next] = 1;
                    ring.push_back(next);
                }
            }
        for (int i : ring) mark_[i] = 0;
        return ring;
    };
    std::vector<int> ring = ring_of(queue_);

    // Walk back from the side cut off, whose ring is often the tighter one
    seen_.assign(size, 0);
    far_.clear();
    std::vector<int> excluded_needs;
    if (stray >= 0) {
        far_.push_back(stray);
    } else {
        for (int i : graph.needs[starved]) {
            if (graph.state[i] != 0) far_.push_back(i);
            else excluded_needs.push_back(i);
        }
    }
    for (int i : far_) seen_[i] = 1;
    for (size_t head = 0; head < far_.size(); ++head) {
        int at = far_[head];
        for (int e = graph.first[at]; e < graph.first[at + 1]; ++e) {
            int next = graph.next[e];
            if (!seen_[next] && graph.state[next] != 0) {
                seen_[next] = 1;
                far_.push_back(next);
            }
        }
    }
    std::vector<int> far_ring = ring_of(far_);
    for (int i : excluded_needs)
        if (std::find(far_ring.begin(), far_ring.end(), i) == far_ring.end()) far_ring.push_back(i);
    if (far_ring.size() < ring.size()) ring.swap(far_ring);

    z3::expr_vector reasons(ctx_);
    for (int i : ring) reasons.push_back(*graph.literal[i]);
    if (graph.literal[anchor]) reasons.push_back(*graph.literal[anchor]);
    if (stray >= 0) reasons.push_back(*graph.literal[stray]);
    graph.current = false;
    conflict(reasons);
    return false;
}

class Router {
public:
    explicit Router(const Problem& problem) : problem_(problem) {}

    Solution run(const std::string& context);

private:
    using Literal = std::optional<z3::expr>;

    void collect_contacts();
    void find_bridges();
    void prune_domains();

    void add_choices();
    void add_spacing();
    void add_terminals();
    void add_line_cuts();
    std::vector<NetGraph> net_graphs() const;

    bool minimise(int phase, Solution& best, const std::string& limit_text);
    void report(const std::string& phase) const;
    Solution read_model() const;
    long long spent() const;
    std::string fault_in(const Solution& solution) const;

    bool fixed(int object) const { return problem_.objects[object].fixed_net >= 0; }
    bool allows(int object, int net) const {
        return std::binary_search(domain_[object].begin(), domain_[object].end(), net);
    }
    Literal holds(int object, int net) const;
    z3::expr named(const std::string& name) { return ctx_->bool_const(name.c_str()); }
    int cost_of(int object, int phase) const {
        return phase == 0 ? problem_.objects[object].met1_cost : problem_.objects[object].wire_cost;
    }

    const Problem& problem_;
    std::vector<ShapeRef> shapes_;
    std::vector<Contact> contacts_;
    std::vector<std::vector<int>> domain_;      // nets each object may hold, sorted
    std::vector<std::vector<int>> neighbours_;  // objects touching on a conducting layer
    std::vector<int> fixed_root_;               // per net: its first fixed object or -1

    // The context outlives everything built in it
    std::unique_ptr<z3::context> ctx_;
    std::unique_ptr<z3::solver> solver_;
    std::vector<std::vector<z3::expr>> choice_;  // per object, parallel to domain_
    std::vector<z3::expr> used_;
};

// Find every pair of objects close enough to matter
void Router::collect_contacts() {
    const auto& objects = problem_.objects;
    for (int o = 0; o < (int)objects.size(); ++o)
        for (const Shape& shape : objects[o].shapes) shapes_.push_back({o, shape.layer, shape.rect});
    std::stable_sort(shapes_.begin(), shapes_.end(),
                     [](const ShapeRef& a, const ShapeRef& b) { return a.rect.x0 < b.rect.x0; });

    // Index rules by layer pair
    std::vector<std::vector<int>> rules_by_pair(kLayerCount * kLayerCount);
    int reach = 0;
    for (int r = 0; r < (int)problem_.rules.size(); ++r) {
        const Rule& rule = problem_.rules[r];
        rules_by_pair[(int)rule.a * kLayerCount + (int)rule.b].push_back(r);
        if (rule.a != rule.b) rules_by_pair[(int)rule.b * kLayerCount + (int)rule.a].push_back(r);
        reach = std::max(reach, rule.space);
    }

    std::map<std::pair<int, int>, int> index_of;
    auto contact_for = [&](int a, int b) -> Contact& {
        auto key = std::make_pair(std::min(a, b), std::max(a, b));
        auto [found, inserted] = index_of.emplace(key, (int)contacts_.size());
        if (inserted) {
            contacts_.emplace_back();
            contacts_.back().first = key.first;
            contacts_.back().second = key.second;
        }
        return contacts_[found->second];
    };

    // Sweep along x; no pair farther apart than the widest rule matters
    for (size_t i = 0; i < shapes_.size(); ++i) {
        const ShapeRef& a = shapes_[i];
        for (size_t j = i + 1; j < shapes_.size(); ++j) {
            const ShapeRef& b = shapes_[j];
            if ((long long)b.rect.x0 - a.rect.x1 > reach) break;
            if (a.object == b.object) continue;
            bool conducting = a.layer == b.layer && conducts(a.layer);
            if (fixed(a.object) && fixed(b.object) && !conducting) continue;

            bool touching = touches(a.rect, b.rect);

            // Refuse a corner overlap that would leave a neck under the layer's width
            bool neck = false;
            if (touching && conducting && (size_t)a.layer < problem_.join_width.size()) {
                int width = problem_.join_width[(int)a.layer];
                neck = width > 0 && !joins(a.rect, b.rect, width);
            }
            if (neck) touching = false;
            bool adjacent = conducting && touching;
            const auto& rules = rules_by_pair[(int)a.layer * kLayerCount + (int)b.layer];
            if (!adjacent && rules.empty()) continue;
            long long distance = distance_squared(a.rect, b.rect);

            bool exclusive = neck, same_net = adjacent, needs_bridge = false;
            for (int r : rules) {
                const Rule& rule = problem_.rules[r];
                if (distance >= (long long)rule.space * rule.space) continue;
                if (rule.any_net || !conducting) {
                    exclusive = true;
                } else {
                    same_net = true;
                    needs_bridge |= !touching;
                }
            }
            if (!exclusive && !same_net) continue;

            // Keep pairs of fixed objects for connectivity only
            if (fixed(a.object) && fixed(b.object)) {
                if (adjacent) contact_for(a.object, b.object).adjacent = true;
                continue;
            }

            Contact& contact = contact_for(a.object, b.object);
            contact.adjacent |= adjacent;
            contact.exclusive |= exclusive;
            contact.same_net |= same_net;
            if (!needs_bridge) continue;

            // Skip a gap that either object fills with its own shapes
            Gap gap{a.layer, gap_between(a.rect, b.rect)};
            bool filled = false;
            for (int o : {a.object, b.object})
                for (const Shape& shape : objects[o].shapes)
                    filled |= shape.layer == gap.layer && covers(shape.rect, gap.rect);
            if (!filled) contact.gaps.push_back(gap);
        }
    }

    for (Contact& contact : contacts_) {
        auto less = [](const Gap& x, const Gap& y) { return gap_key(x) < gap_key(y); };
        auto equal = [](const Gap& x, const Gap& y) { return gap_key(x) == gap_key(y); };
        std::sort(contact.gaps.begin(), contact.gaps.end(), less);
        contact.gaps.erase(std::unique(contact.gaps.begin(), contact.gaps.end(), equal), contact.gaps.end());
    }

    neighbours_.assign(objects.size(), {});
    for (const Contact& contact : contacts_) {
        if (!contact.adjacent) continue;
        neighbours_[contact.first].push_back(contact.second);
        neighbours_[contact.second].push_back(contact.first);
    }
    for (auto& list : neighbours_) std::sort(list.begin(), list.end());
}

// List the objects whose shapes cover each gap
void Router::find_bridges() {
    constexpr int kBinWidth = 1000;
    if (shapes_.empty()) return;
    int left = shapes_.front().rect.x0;
    int right = left;
    for (const ShapeRef& shape : shapes_) right = std::max(right, shape.rect.x1);
    int bin_count = (int)(((long long)right - left) / kBinWidth) + 1;
    auto bin_of = [&](int x) {
        return (int)std::clamp(((long long)x - left) / kBinWidth, 0LL, (long long)bin_count - 1);
    };

    // Bin conducting shapes by layer and x
    std::vector<std::vector<int>> bins((size_t)kLayerCount * bin_count);
    for (int s = 0; s < (int)shapes_.size(); ++s) {
        const ShapeRef& shape = shapes_[s];
        if (!conducts(shape.layer)) continue;
        for (int bin = bin_of(shape.rect.x0); bin <= bin_of(shape.rect.x1); ++bin)
            bins[(size_t)shape.layer * bin_count + bin].push_back(s);
    }

    for (Contact& contact : contacts_) {
        contact.bridges.assign(contact.gaps.size(), {});
        for (size_t g = 0; g < contact.gaps.size(); ++g) {
            const Gap& gap = contact.gaps[g];
            std::vector<int>& found = contact.bridges[g];
            for (int s : bins[(size_t)gap.layer * bin_count + bin_of(gap.rect.x0)]) {
                const ShapeRef& shape = shapes_[s];
                if (shape.object == contact.first || shape.object == contact.second) continue;
                if (covers(shape.rect, gap.rect)) found.push_back(shape.object);
            }
            std::sort(found.begin(), found.end());
            found.erase(std::unique(found.begin(), found.end()), found.end());
        }
    }
}

// Narrow each candidate's nets before z3 sees it
void Router::prune_domains() {
    const auto& objects = problem_.objects;
    int object_count = (int)objects.size();
    int net_count = (int)problem_.nets.size();
    domain_.assign(object_count, {});
    fixed_root_.assign(net_count, -1);
    for (int o = 0; o < object_count; ++o) {
        if (fixed(o)) {
            domain_[o].assign(1, objects[o].fixed_net);
            if (fixed_root_[objects[o].fixed_net] < 0) fixed_root_[objects[o].fixed_net] = o;
        } else {
            domain_[o] = objects[o].allowed_nets;
            std::sort(domain_[o].begin(), domain_[o].end());
            domain_[o].erase(std::unique(domain_[o].begin(), domain_[o].end()), domain_[o].end());
        }
    }

    // Apply rules against fixed objects
    auto may_hold = [&](int object, int net) {
        const auto& allowed = objects[object].allowed_nets;
        return fixed(object) ? objects[object].fixed_net == net
                             : std::find(allowed.begin(), allowed.end(), net) != allowed.end();
    };
    for (const Contact& contact : contacts_) {
        bool first_fixed = fixed(contact.first);
        if (first_fixed == fixed(contact.second)) continue;
        int candidate = first_fixed ? contact.second : contact.first;
        int net = objects[first_fixed ? contact.first : contact.second].fixed_net;
        std::vector<int>& nets = domain_[candidate];
        bool keep = !contact.exclusive && allows(candidate, net);
        for (size_t g = 0; keep && g < contact.gaps.size(); ++g) {
            keep = false;
            for (int bridge : contact.bridges[g]) keep |= may_hold(bridge, net);
        }
        nets.clear();
        if (keep) nets.push_back(net);
    }

    // Drop a net where it cannot reach the net's terminals
    std::vector<int> mark(object_count, -1);
    for (int n = 0; n < net_count; ++n) {
        std::vector<int> queue;
        for (int o = 0; o < object_count; ++o)
            if (objects[o].fixed_net == n) queue.push_back(o);
        for (const auto& group : problem_.nets[n].terminal_groups)
            for (int o : group)
                if (allows(o, n) && mark[o] != n) {
                    mark[o] = n;
                    queue.push_back(o);
                }
        for (int o : queue) mark[o] = n;
        for (size_t head = 0; head < queue.size(); ++head)
            for (int next : neighbours_[queue[head]])
                if (mark[next] != n && allows(next, n)) {
                    mark[next] = n;
                    queue.push_back(next);
                }
        for (int o = 0; o < object_count; ++o)
            if (mark[o] != n && !fixed(o) && allows(o, n))
                domain_[o].erase(std::find(domain_[o].begin(), domain_[o].end(), n));
    }
}

Router::Literal Router::holds(int object, int net) const {
    if (fixed(object)) {
        if (problem_.objects[object].fixed_net == net) return ctx_->bool_val(true);
        return std::nullopt;
    }
    auto at = std::lower_bound(domain_[object].begin(), domain_[object].end(), net);
    if (at == domain_[object].end() || *at != net) return std::nullopt;
    return choice_[object][at - domain_[object].begin()];
}

// Give each candidate one Boolean per net it may hold, at most one true
void Router::add_choices() {
    int object_count = (int)problem_.objects.size();
    choice_.assign(object_count, {});
    used_.reserve(object_count);
    for (int o = 0; o < object_count; ++o) {
        if (fixed(o)) {
            used_.push_back(ctx_->bool_val(true));
            continue;
        }
        std::string stem = "o" + std::to_string(o);
        z3::expr_vector all(*ctx_);
        for (int n : domain_[o]) {
            choice_[o].push_back(named(stem + "n" + std::to_string(n)));
            all.push_back(choice_[o].back());
        }
        if (domain_[o].empty()) {
            used_.push_back(ctx_->bool_val(false));
        } else if (domain_[o].size() == 1) {
            used_.push_back(choice_[o][0]);
        } else {
            used_.push_back(named(stem + "u"));
            solver_->add(used_[o] == z3::mk_or(all));
            solver_->add(z3::atmost(all, 1));
        }
    }
}

// Keep shorts, spacing and notches out
void Router::add_spacing() {
    for (const Contact& contact : contacts_) {
        int a = contact.first, b = contact.second;
        if (domain_[a].empty() || domain_[b].empty()) continue;
        if (fixed(a) && fixed(b)) continue;
        if (contact.exclusive) {
            solver_->add(!used_[a] || !used_[b]);
            continue;
        }

        // Make both used mean one net; one direction suffices with at most one net each
        int from = fixed(a) ? b : a, to = from == a ? b : a;
        for (int n : domain_[from]) {
            z3::expr chosen = *holds(from, n);
            Literal other = holds(to, n);
            if (!other)
                solver_->add(!chosen || !used_[to]);
            else if (!fixed(to))
                solver_->add(!chosen || !used_[to] || *other);
        }

        // Require every gap covered when both hold one net
        for (size_t g = 0; g < contact.gaps.size(); ++g)
            for (int n : domain_[a]) {
                Literal first = holds(a, n), second = holds(b, n);
                if (!second) continue;
                z3::expr_vector clause(*ctx_);
                bool filled = false;
                for (int bridge : contact.bridges[g]) {
                    Literal cover = holds(bridge, n);
                    if (!cover) continue;
                    filled |= fixed(bridge);
                    clause.push_back(*cover);
                }
                if (filled) continue;
                clause.push_back(!*first);
                clause.push_back(!*second);
                solver_->add(z3::mk_or(clause));
            }
    }
}

// Require the terminals and pins, and a neighbour for everything used
void Router::add_terminals() {
    const auto& nets = problem_.nets;
    int object_count = (int)problem_.objects.size();
    for (int n = 0; n < (int)nets.size(); ++n) {
        for (const auto& group : nets[n].terminal_groups) {
            z3::expr_vector any(*ctx_);
            for (int o : group)
                if (Literal held = holds(o, n)) any.push_back(*held);
            solver_->add(z3::mk_or(any));
        }
        if (nets[n].needs_pin) {
            z3::expr_vector any(*ctx_);
            for (int o = 0; o < object_count; ++o)
                if (problem_.objects[o].pin_site)
                    if (Literal held = holds(o, n)) any.push_back(*held);
            solver_->add(z3::mk_or(any));
        }
    }

    // The connectivity theory implies these, but stating them saves z3 many conflicts.
    // A net without a fixed root may consist of one object, so it is left out.
    for (int o = 0; o < object_count; ++o)
        for (int n : domain_[o]) {
            if (fixed_root_[n] < 0 || fixed_root_[n] == o) continue;
            z3::expr_vector support(*ctx_);
            for (int next : neighbours_[o])
                if (Literal held = holds(next, n)) support.push_back(*held);
            solver_->add(z3::implies(*holds(o, n), z3::mk_or(support)));
        }
}

// Every line that separates two required items of a net must be crossed by a
// used object of that net. The connectivity theory implies these too, but
// z3 finds the wire bound far sooner with them stated.
void Router::add_line_cuts() {
    const auto& objects = problem_.objects;
    int object_count = (int)objects.size();
    int net_count = (int)problem_.nets.size();

    // Take the extent of each object's conducting shapes
    std::vector<std::optional<Rect>> extent(object_count);
    for (int o = 0; o < object_count; ++o)
        for (const Shape& shape : objects[o].shapes) {
            if (!conducts(shape.layer)) continue;
            const Rect& r = shape.rect;
            extent[o] = extent[o] ? Rect{std::min(extent[o]->x0, r.x0), std::min(extent[o]->y0, r.y0),
                                         std::max(extent[o]->x1, r.x1), std::max(extent[o]->y1, r.y1)}
                                  : r;
        }

    for (int axis = 0; axis < 2; ++axis) {
        auto low = [&](const Rect& r) { return axis == 0 ? r.x0 : r.y0; };
        auto high = [&](const Rect& r) { return axis == 0 ? r.x1 : r.y1; };

        // Run the lines halfway between neighbouring edges, in doubled units
        std::vector<long long> edges;
        for (const ShapeRef& shape : shapes_)
            if (conducts(shape.layer)) {
                edges.push_back(low(shape.rect));
                edges.push_back(high(shape.rect));
            }
        std::sort(edges.begin(), edges.end());
        edges.erase(std::unique(edges.begin(), edges.end()), edges.end());

        // Find each net's span between the inner edges of its outermost required items
        std::vector<std::pair<long long, long long>> span(net_count, {LLONG_MAX, LLONG_MIN});
        for (int n = 0; n < net_count; ++n) {
            std::vector<std::vector<int>> items;
            for (int o = 0; o < object_count; ++o)
                if (objects[o].fixed_net == n) items.push_back({o});
            for (const auto& group : problem_.nets[n].terminal_groups) items.push_back(group);
            for (const auto& item : items) {
                long long item_low = LLONG_MAX, item_high = LLONG_MIN;
                for (int o : item) {
                    if (!extent[o] || !holds(o, n)) continue;
                    item_low = std::min<long long>(item_low, low(*extent[o]));
                    item_high = std::max<long long>(item_high, high(*extent[o]));
                }
                if (item_low > item_high) continue;
                span[n].first = std::min(span[n].first, 2 * item_high);
                span[n].second = std::max(span[n].second, 2 * item_low);
            }
        }

        std::vector<int> previous_objects, previous_nets;
        for (size_t e = 0; e + 1 < edges.size(); ++e) {
            long long line = edges[e] + edges[e + 1];
            std::vector<int> crossing;
            for (int o = 0; o < object_count; ++o)
                if (extent[o] && !domain_[o].empty() && 2LL * low(*extent[o]) < line &&
                    2LL * high(*extent[o]) > line)
                    crossing.push_back(o);
            std::vector<int> crossing_nets;
            for (int n = 0; n < net_count; ++n) {
                if (line <= span[n].first || line >= span[n].second) continue;
                bool fixed_crossing = false;
                for (int o : crossing) fixed_crossing |= objects[o].fixed_net == n;
                if (!fixed_crossing) crossing_nets.push_back(n);
            }
            if (crossing == previous_objects && crossing_nets == previous_nets) continue;
            previous_objects = crossing;
            previous_nets = crossing_nets;
            for (int n : crossing_nets) {
                z3::expr_vector any(*ctx_);
                for (int o : crossing)
                    if (Literal held = holds(o, n)) any.push_back(*held);
                solver_->add(z3::mk_or(any));
            }
        }
    }
}

// Build each net's graph for the connectivity theory
std::vector<NetGraph> Router::net_graphs() const {
    const auto& objects = problem_.objects;
    int object_count = (int)objects.size();
    int net_count = (int)problem_.nets.size();
    std::vector<NetGraph> graphs(net_count);
    std::vector<int> local(object_count, -1);

    for (int n = 0; n < net_count; ++n) {
        NetGraph& graph = graphs[n];
        for (int o = 0; o < object_count; ++o)
            if (allows(o, n)) {
                local[o] = (int)graph.objects.size();
                graph.objects.push_back(o);
            }
        int size = (int)graph.objects.size();
        graph.first.assign(size + 1, 0);
        for (int i = 0; i < size; ++i) {
            int o = graph.objects[i];
            for (int next : neighbours_[o])
                if (local[next] >= 0) graph.next.push_back(local[next]);
            graph.first[i + 1] = (int)graph.next.size();
            if (fixed(o))
                graph.literal.push_back(std::nullopt);
            else
                graph.literal.push_back(*holds(o, n));
        }
        if (fixed_root_[n] >= 0) graph.root = local[fixed_root_[n]];

        // Collect the needs; one holding a fixed object of the net is met by that object
        for (int o = 0; o < object_count; ++o)
            if (objects[o].fixed_net == n) graph.needs.push_back({local[o]});
        auto add_need = [&](const std::vector<int>& members) {
            std::vector<int> need;
            for (int o : members) {
                if (objects[o].fixed_net == n) return;
                if (local[o] >= 0) need.push_back(local[o]);
            }
            std::sort(need.begin(), need.end());
            need.erase(std::unique(need.begin(), need.end()), need.end());
            graph.needs.push_back(need);
        };
        for (const auto& group : problem_.nets[n].terminal_groups) add_need(group);
        if (problem_.nets[n].needs_pin) {
            std::vector<int> pins;
            for (int o = 0; o < object_count; ++o)
                if (objects[o].pin_site) pins.push_back(o);
            add_need(pins);
        }

        graph.state.assign(size, -1);
        for (int i = 0; i < size; ++i)
            if (!graph.literal[i]) graph.state[i] = 1;
        graph.reach.assign(size, 0);
        graph.witness.assign(size, 0);
        graph.parent.assign(size, -1);
        for (int o : graph.objects) local[o] = -1;
    }
    return graphs;
}

long long Router::spent() const {
    z3::stats statistics = solver_->statistics();
    for (unsigned i = 0; i < statistics.size(); ++i)
        if (statistics.key(i) == "rlimit count")
            return statistics.is_uint(i) ? (long long)statistics.uint_value(i)
                                         : (long long)statistics.double_value(i);
    return 0;
}

Solution Router::read_model() const {
    const auto& objects = problem_.objects;
    z3::model model = solver_->get_model();
    Solution solution;
    solution.net_of.assign(objects.size(), -1);
    for (int o = 0; o < (int)objects.size(); ++o) {
        if (fixed(o)) {
            solution.net_of[o] = objects[o].fixed_net;
            continue;
        }
        for (size_t k = 0; k < domain_[o].size(); ++k)
            if (model.eval(choice_[o][k], true).is_true()) solution.net_of[o] = domain_[o][k];
    }
    return solution;
}

// Lower one cost. First a fixed sweep of neighbourhoods: each net in turn may
// move while the others keep their objects, then each window across the cell
// may change while everything outside keeps the best routing's nets; z3 looks
// for a cheaper routing in each. Then z3 asks for a cheaper routing of the whole cell, and
// an unsat answer proves the cost least. Each check may spend at most the
// problem's check_rlimit (0: no own budget); a check that stops there finds
// nothing, and one that stops at the total rlimit fails. The cost found is then
// held for the next phase.
bool Router::minimise(int phase, Solution& best, const std::string& limit_text) {
    const auto& objects = problem_.objects;
    int object_count = (int)objects.size();
    z3::expr_vector terms(*ctx_);
    std::vector<int> weights;
    for (int o = 0; o < object_count; ++o)
        if (!fixed(o) && !domain_[o].empty() && cost_of(o, phase) > 0) {
            terms.push_back(used_[o]);
            weights.push_back(cost_of(o, phase));
        }
    auto cost_in = [&](const Solution& solution) {
        long long cost = 0;
        for (int o = 0; o < object_count; ++o)
            if (!fixed(o) && solution.net_of[o] >= 0) cost += cost_of(o, phase);
        return cost;
    };
    const std::string name = phase == 0 ? "met1" : "wire";
    long long cost = cost_in(best);
    if (terms.empty()) return true;
    if (cost == 0) {
        solver_->add(z3::pble(terms, weights.data(), 0));
        return true;
    }

    auto budget = [&](long long limit) {
        z3::params params(*ctx_);
        params.set("rlimit", (unsigned)limit);
        solver_->set(params);
    };
    int guards = 0;
    auto cheaper = [&]() {
        z3::expr guard = named("cheaper" + std::to_string(phase) + "_" + std::to_string(++guards));
        solver_->add(z3::implies(guard, z3::pble(terms, weights.data(), (int)(cost - 1))));
        return guard;
    };

    // Ask for a cheaper routing under the given assumptions and keep it if found.
    // A check is not started when its budget would reach the total rlimit.
    auto improve = [&](z3::expr_vector& assumptions, const std::string& where) {
        if (problem_.check_rlimit > 0 && spent() + problem_.check_rlimit >= problem_.rlimit) return z3::unknown;
        z3::check_result result = solver_->check(assumptions);
        if (result == z3::unknown) {
            if (problem_.check_rlimit == 0 || spent() >= problem_.rlimit) refuse(problem_, limit_text);
            return result;
        }
        if (result == z3::unsat) return result;
        best = read_model();
        long long found = cost_in(best);
        if (found >= cost) refuse(problem_, "z3 broke the " + name + " bound " + std::to_string(cost - 1));
        cost = found;
        report(name + " cost " + std::to_string(cost) + " " + where);
        return result;
    };

    budget(problem_.check_rlimit);
    std::vector<std::pair<int, int>> span(object_count, {INT_MAX, INT_MIN});
    int left = INT_MAX, right = INT_MIN;
    for (int o = 0; o < object_count; ++o)
        for (const Shape& shape : objects[o].shapes) {
            span[o].first = std::min(span[o].first, shape.rect.x0);
            span[o].second = std::max(span[o].second, shape.rect.x1);
            left = std::min(left, shape.rect.x0);
            right = std::max(right, shape.rect.x1);
        }
    for (int pass = 1; problem_.window_width > 0 && pass <= problem_.window_passes; ++pass) {
        // Reroute one net while every other net keeps its objects
        for (int net = 0; net < (int)problem_.nets.size(); ++net) {
            z3::expr_vector assumptions(*ctx_);
            assumptions.push_back(cheaper());
            for (int o = 0; o < object_count; ++o) {
                if (fixed(o) || domain_[o].empty()) continue;
                int held = best.net_of[o];
                if (held >= 0 && held != net) assumptions.push_back(*holds(o, held));
            }
            improve(assumptions, "rerouting " + problem_.nets[net].name);
        }

        // Reroute every net inside a window, half a window apart
        int step = std::max(1, problem_.window_width / 2);
        for (int x0 = left; x0 < right; x0 += step) {
            int x1 = x0 + problem_.window_width;
            z3::expr_vector assumptions(*ctx_);
            assumptions.push_back(cheaper());
            for (int o = 0; o < object_count; ++o) {
                if (fixed(o) || domain_[o].empty()) continue;
                if (span[o].second >= x0 && span[o].first <= x1) continue;
                int held = best.net_of[o];
                assumptions.push_back(held >= 0 ? *holds(o, held) : !used_[o]);
            }
            improve(assumptions, "in the window from x = " + std::to_string(x0) + " nm");
            if (x1 >= right) break;
        }
    }

    // Prove the cost least, taking any cheaper routing z3 finds on the way
    bool proven = false;
    for (;;) {
        z3::expr_vector assumptions(*ctx_);
        assumptions.push_back(cheaper());
        z3::check_result result = improve(assumptions, "over the whole cell");
        if (result == z3::sat) continue;
        proven = result == z3::unsat;
        break;
    }
    report(name + " cost " + std::to_string(cost) + (proven ? ", proven least" : ", not proven least"));
    budget(0);
    solver_->add(z3::pble(terms, weights.data(), (int)cost));
    return proven;
}

// Hold a solution to the rules again; an empty answer means it passes
std::string Router::fault_in(const Solution& solution) const {
    const auto& objects = problem_.objects;
    int object_count = (int)objects.size();
    const auto& net_of = solution.net_of;

    std::vector<std::vector<int>> joined(object_count);
    for (const Contact& contact : contacts_) {
        int a = contact.first, b = contact.second;
        int net_a = net_of[a], net_b = net_of[b];
        if (net_a < 0 || net_b < 0) continue;
        if (contact.adjacent && net_a == net_b) {
            joined[a].push_back(b);
            joined[b].push_back(a);
        }
        if (fixed(a) && fixed(b)) continue;
        std::string pair = objects[a].name + " and " + objects[b].name;
        if (contact.exclusive) return pair + " are both used";
        if ((contact.adjacent || contact.same_net) && net_a != net_b) return pair + " hold different nets";
        for (size_t g = 0; g < contact.gaps.size(); ++g) {
            bool bridged = false;
            for (int bridge : contact.bridges[g]) bridged |= net_of[bridge] == net_a;
            if (!bridged) return pair + " leave a " + layer_name(contact.gaps[g].layer) + " notch";
        }
    }
    for (int o = 0; o < object_count; ++o)
        if (net_of[o] >= 0 && !fixed(o) && !allows(o, net_of[o]))
            return objects[o].name + " holds a net it does not allow";

    for (int n = 0; n < (int)problem_.nets.size(); ++n) {
        const Net& net = problem_.nets[n];
        for (const auto& group : net.terminal_groups) {
            bool any = false;
            for (int o : group) any |= net_of[o] == n;
            if (!any) return "net " + net.name + " misses a terminal";
        }
        bool pinned = false;
        std::vector<int> members;
        for (int o = 0; o < object_count; ++o)
            if (net_of[o] == n) {
                members.push_back(o);
                pinned |= objects[o].pin_site;
            }
        if (net.needs_pin && !pinned) return "net " + net.name + " has no pin site";
        if (members.empty()) continue;
        std::vector<char> reached(object_count, 0);
        std::vector<int> queue{members.front()};
        reached[members.front()] = 1;
        for (size_t head = 0; head < queue.size(); ++head)
            for (int next : joined[queue[head]])
                if (!reached[next]) {
                    reached[next] = 1;
                    queue.push_back(next);
                }
        if (queue.size() != members.size()) return "net " + net.name + " is split";
    }
    return "";
}

void Router::report(const std::string& phase) const {
    if (!problem_.progress) return;
    *problem_.progress << "route " << problem_.cell << ": " << phase << ", rlimit " << spent() << " of "
                       << problem_.rlimit << std::endl;
}

Solution Router::run(const std::string& context) {
    validate(problem_);
    collect_contacts();
    find_bridges();
    prune_domains();

    // Set the global parameters before the context exists. Relevancy stays off
    // so that the connectivity theory hears of every assignment.
    z3::set_param("smt.random_seed", (int)problem_.seed);
    z3::set_param("sat.random_seed", (int)problem_.seed);
    z3::set_param("smt.relevancy", 0);
    z3::set_param("parallel.enable", false);

    // Put the limit on the context, which counts every check against it. z3
    // 4.13 ignores a global rlimit parameter.
    z3::config config;
    config.set("rlimit", std::to_string(problem_.rlimit).c_str());
    ctx_ = std::make_unique<z3::context>(config);
    solver_ = std::make_unique<z3::solver>(*ctx_, z3::solver::simple());

    add_choices();
    add_spacing();
    add_terminals();
    add_line_cuts();
    Connectivity connectivity(*solver_, net_graphs());

    // Find any routing, then lower its met1 and then its wire
    std::string limit_text = "z3 stopped at rlimit " + std::to_string(problem_.rlimit);
    z3::check_result result = solver_->check();
    if (result == z3::unknown) refuse(problem_, limit_text);
    if (result == z3::unsat) {
        std::string message = "no routing exists";
        if (!context.empty()) message += " (" + context + ")";
        throw Unsat(headed(problem_, message), spent());
    }
    Solution best = read_model();
    report("routing found");
    bool met1_least = minimise(0, best, limit_text);
    bool wire_least = minimise(1, best, limit_text);
    best.met1_least = met1_least;
    best.wire_least = wire_least;

    // Trust no result that used up the limit, and check the model once more
    best.rlimit_used = spent();
    if (best.rlimit_used >= problem_.rlimit) refuse(problem_, limit_text);
    std::string fault = fault_in(best);
    if (!fault.empty()) refuse(problem_, "z3 model breaks the routing rules: " + fault);
    for (int o = 0; o < (int)problem_.objects.size(); ++o)
        if (best.net_of[o] >= 0 && !fixed(o)) {
            best.met1_cost += problem_.objects[o].met1_cost;
            best.wire_cost += problem_.objects[o].wire_cost;
        }
    return best;
}

}  // namespace

Solution solve(const Problem& problem, const std::string& context) {
    Router router(problem);
    return router.run(context);
}

}  // namespace tavel::route
