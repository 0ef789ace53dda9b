// Route selection with z3
#include "route/selection.h"

#include <z3++.h>

#include <algorithm>
#include <climits>
#include <memory>
#include <optional>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "core/error.h"

namespace tavel::route {

namespace {

struct ShapeRef {
    int object;
    Layer layer;
    Rect rect;
};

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
    Router(const RuleTable& rules, long long rlimit, CostTargets targets, std::ostream* progress)
        : rules_(rules), problem_(rules.problem()), rlimit_(rlimit), targets_(targets), progress_(progress) {}

    Selection run(const std::vector<int>* start);

private:
    using Literal = std::optional<z3::expr>;

    void add_choices();
    void add_spacing();
    void add_terminals();
    void add_line_cuts();
    void add_landings();
    std::vector<NetGraph> net_graphs() const;

    z3::check_result check(z3::expr_vector& assumptions, const std::string& part);
    void meet_target(int phase);
    void read_model();
    long long spent() const;

    bool fixed(int object) const { return problem_.objects[object].fixed_net >= 0; }
    bool allows(int object, int net) const {
        return std::binary_search(domain_[object].begin(), domain_[object].end(), net);
    }
    Literal holds(int object, int net) const;
    z3::expr named(const std::string& name) { return ctx_->bool_const(name.c_str()); }
    int cost_of(int object, int phase) const {
        return phase == 0 ? problem_.objects[object].met1_cost : problem_.objects[object].wire_cost;
    }

    const RuleTable& rules_;
    const Problem& problem_;
    long long rlimit_;
    CostTargets targets_;
    std::ostream* progress_;
    Selection selection_;
    long long counted_ = 0;
    std::vector<ShapeRef> shapes_;
    const std::vector<Contact>& contacts_ = rules_.contacts();
    std::vector<std::vector<int>> domain_;
    std::vector<std::vector<int>> neighbours_;
    std::vector<int> fixed_root_;

    // The context outlives everything built in it
    std::unique_ptr<z3::context> ctx_;
    std::unique_ptr<z3::solver> solver_;
    std::vector<std::vector<z3::expr>> choice_;
    std::vector<z3::expr> used_;
};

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

    // Put every pin point on a wire of its net, also where the net has no
    // terminal and the connectivity theory would take the point alone
    for (int o = 0; o < object_count; ++o) {
        if (!problem_.objects[o].pin_site) continue;
        for (int n : domain_[o]) {
            z3::expr_vector wires(*ctx_);
            for (int next : neighbours_[o])
                if (!problem_.objects[next].pin_site)
                    if (Literal held = holds(next, n)) wires.push_back(*held);
            solver_->add(z3::implies(*holds(o, n), z3::mk_or(wires)));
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

// Land every used via on li1 and on met1 of its net
void Router::add_landings() {
    for (int o = 0; o < (int)problem_.objects.size(); ++o)
        for (const auto& side : rules_.landings(o))
            for (int n : domain_[o]) {
                z3::expr_vector any(*ctx_);
                for (int next : side)
                    if (Literal held = holds(next, n)) any.push_back(*held);
                solver_->add(z3::implies(*holds(o, n), z3::mk_or(any)));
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

void Router::read_model() {
    const auto& objects = problem_.objects;
    z3::model model = solver_->get_model();
    auto& net_of = selection_.net_of;
    net_of.assign(objects.size(), -1);
    selection_.met1_cost = selection_.wire_cost = 0;
    for (int o = 0; o < (int)objects.size(); ++o) {
        if (fixed(o)) {
            net_of[o] = objects[o].fixed_net;
            continue;
        }
        for (size_t k = 0; k < domain_[o].size(); ++k)
            if (model.eval(choice_[o][k], true).is_true()) net_of[o] = domain_[o][k];
        if (net_of[o] < 0) continue;
        selection_.met1_cost += objects[o].met1_cost;
        selection_.wire_cost += objects[o].wire_cost;
    }
}

// Run one call under the limit; an unknown answer fails and its model is never read
z3::check_result Router::check(z3::expr_vector& assumptions, const std::string& part) {
    z3::check_result result = solver_->check(assumptions);
    long long now = spent();
    long long used = now - counted_;
    counted_ = now;
    ++selection_.calls;
    selection_.rlimit_total += used;
    selection_.rlimit_most = std::max(selection_.rlimit_most, used);
    if (result == z3::unknown)
        rules_.refuse("z3 stopped at rlimit " + std::to_string(rlimit_) + " in " + part + " (call " +
                      std::to_string(selection_.calls) + ")");
    if (progress_)
        *progress_ << rules_.headed(part + ": " + (result == z3::sat ? "sat" : "unsat") + ", rlimit " +
                                    std::to_string(used) + " of " + std::to_string(rlimit_))
                   << std::endl;
    return result;
}

// Ask for a choice within the cost's target when the current one is above it,
// then hold the cost within the target. A single call at the target replaces
// the step-by-step lowering to the least cost, whose calls near the least took
// minutes each on tavel_cma_1.
void Router::meet_target(int phase) {
    const auto& objects = problem_.objects;
    z3::expr_vector terms(*ctx_);
    std::vector<int> weights;
    for (int o = 0; o < (int)objects.size(); ++o)
        if (!fixed(o) && !domain_[o].empty() && cost_of(o, phase) > 0) {
            terms.push_back(used_[o]);
            weights.push_back(cost_of(o, phase));
        }
    if (terms.empty()) return;
    const int target = phase == 0 ? targets_.met1 : targets_.wire;
    const std::string part = std::string(phase == 0 ? "met1" : "wire") + " within " + std::to_string(target);
    auto cost = [&]() { return phase == 0 ? selection_.met1_cost : selection_.wire_cost; };
    z3::expr within = z3::pble(terms, weights.data(), target);
    if (cost() > target) {
        z3::expr guard = named(part);
        solver_->add(z3::implies(guard, within));
        z3::expr_vector assumptions(*ctx_);
        assumptions.push_back(guard);
        if (check(assumptions, part) == z3::unsat)
            rules_.refuse("no routing over the union has " + part + ", the first choice has " +
                          std::to_string(cost()));
        read_model();
        if (cost() > target) rules_.refuse("z3 broke the bound of " + part);
    }
    solver_->add(within);
}

Selection Router::run(const std::vector<int>* start) {
    const auto& objects = problem_.objects;
    int object_count = (int)objects.size();
    int net_count = (int)problem_.nets.size();
    for (int o = 0; o < object_count; ++o)
        for (const Shape& shape : objects[o].shapes) shapes_.push_back({o, shape.layer, shape.rect});
    domain_.resize(object_count);
    neighbours_.resize(object_count);
    for (int o = 0; o < object_count; ++o) {
        domain_[o] = rules_.domain(o);
        neighbours_[o] = rules_.neighbours(o);
    }
    fixed_root_.assign(net_count, -1);
    for (int n = 0; n < net_count; ++n)
        if (!rules_.fixed_objects(n).empty()) fixed_root_[n] = rules_.fixed_objects(n).front();

    // Set the global parameters before the context exists. Relevancy stays off
    // so that the connectivity theory hears of every assignment.
    z3::set_param("smt.random_seed", 1);
    z3::set_param("sat.random_seed", 1);
    z3::set_param("smt.relevancy", 0);
    z3::set_param("parallel.enable", false);
    ctx_ = std::make_unique<z3::context>();
    solver_ = std::make_unique<z3::solver>(*ctx_, z3::solver::simple());
    z3::params params(*ctx_);
    params.set("rlimit", (unsigned)rlimit_);
    solver_->set(params);

    add_choices();
    add_spacing();
    add_terminals();
    add_line_cuts();
    add_landings();
    Connectivity connectivity(*solver_, net_graphs());
    counted_ = spent();

    // Take the start routing, else find any choice; then meet the met1 and the wire target
    if (start && start->size() == objects.size() && rules_.check(*start).empty()) {
        selection_.net_of = *start;
        for (int o = 0; o < object_count; ++o)
            if (!fixed(o) && (*start)[o] >= 0) {
                selection_.met1_cost += objects[o].met1_cost;
                selection_.wire_cost += objects[o].wire_cost;
            }
        if (progress_)
            *progress_ << rules_.headed("the selection starts from the negotiated routing, met1 cost " +
                                        std::to_string(selection_.met1_cost))
                       << std::endl;
    } else {
        // Hint z3 with the negotiated routing, which was found without the pin pads
        if (start && start->size() == objects.size())
            for (int o = 0; o < object_count; ++o)
                for (size_t k = 0; k < choice_[o].size(); ++k)
                    solver_->set_initial_value(choice_[o][k], (*start)[o] == domain_[o][k]);
        z3::expr_vector none(*ctx_);
        if (check(none, "the selection") == z3::unsat) return selection_;
        read_model();
    }
    meet_target(0);
    meet_target(1);
    selection_.found = true;
    return selection_;
}

}  // namespace

std::string z3_version() {
    unsigned major = 0, minor = 0, build = 0, revision = 0;
    Z3_get_version(&major, &minor, &build, &revision);
    return std::to_string(major) + "." + std::to_string(minor) + "." + std::to_string(build);
}

void require_z3_version(const std::string& found) {
    if (found != kZ3Version)
        throw Error("z3 " + found + " is linked, but the layouts are made with z3 " + std::string(kZ3Version) +
                    ", whose choice among equally cheap routings and rlimit counts they depend on");
}

Selection select_routes(const RuleTable& rules, long long rlimit, CostTargets targets, std::ostream* progress,
                        const std::vector<int>* start) {
    if (targets.met1 < 0 || targets.wire < 0) rules.refuse("cost targets must be 0 or more");
    Router router(rules, rlimit, targets, progress);
    return router.run(start);
}

}  // namespace tavel::route
