// Track assignment with z3
#include "route/router.h"

#include <z3++.h>

#include <algorithm>
#include <climits>
#include <functional>
#include <iostream>
#include <cstdlib>
#include <map>
#include <memory>
#include <optional>
#include <string>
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

    // Saturate instead of overflowing on far-apart shapes
    if (dx > INT_MAX || dy > INT_MAX) return LLONG_MAX;
    return dx * dx + dy * dy;
}

bool touches(const Rect& a, const Rect& b) {
    long long overlap_x = (long long)std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
    long long overlap_y = (long long)std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
    return overlap_x >= 0 && overlap_y >= 0 && (overlap_x > 0 || overlap_y > 0);
}

namespace {

struct Gap {
    Layer layer;
    Rect rect;
};

bool operator<(const Gap& a, const Gap& b) {
    auto key = [](const Gap& gap) {
        return std::make_tuple((int)gap.layer, gap.rect.x0, gap.rect.y0, gap.rect.x1, gap.rect.y1);
    };
    return key(a) < key(b);
}

bool operator==(const Gap& a, const Gap& b) { return !(a < b) && !(b < a); }

// Everything that ties two objects: contact on a conducting layer, or a rule
struct Contact {
    int first = 0, second = 0;
    bool adjacent = false;   // shapes touch on a conducting layer
    bool exclusive = false;  // never both used
    bool same_net = false;   // both used only with one net
    std::vector<Gap> gaps;   // a same-net pair needs each of these covered
    std::vector<std::vector<int>> bridges;  // per gap: objects covering it
};

struct ShapeRef {
    int object;
    Layer layer;
    Rect rect;
};

Rect gap_between(const Rect& a, const Rect& b) {
    Rect gap;
    auto span = [](int a0, int a1, int b0, int b1, int& g0, int& g1) {
        if (a1 < b0) {
            g0 = a1;
            g1 = b0;
        } else if (b1 < a0) {
            g0 = b1;
            g1 = a0;
        } else {
            g0 = std::max(a0, b0);
            g1 = std::min(a1, b1);
        }
    };
    span(a.x0, a.x1, b.x0, b.x1, gap.x0, gap.x1);
    span(a.y0, a.y1, b.y0, b.y1, gap.y0, gap.y1);
    return gap;
}

bool covers(const Rect& outer, const Rect& inner) {
    return outer.x0 <= inner.x0 && outer.x1 >= inner.x1 && outer.y0 <= inner.y0 &&
           outer.y1 >= inner.y1;
}

std::string cell_label(const Problem& problem) {
    return problem.cell.empty() ? std::string("(unnamed cell)") : problem.cell;
}

[[noreturn]] void refuse(const Problem& problem, const std::string& message) {
    throw Error("route " + cell_label(problem) + ": " + message);
}

// Reject input the encoding cannot represent
void validate(const Problem& problem) {
    int net_count = (int)problem.nets.size();
    int object_count = (int)problem.objects.size();
    if (problem.rlimit <= 0) refuse(problem, "no rlimit given");
    if (problem.rlimit > (long long)UINT_MAX)
        refuse(problem, "rlimit " + std::to_string(problem.rlimit) + " is above z3's limit of " +
                            std::to_string(UINT_MAX));
    for (const Object& object : problem.objects) {
        if (object.fixed_net >= net_count || object.fixed_net < -1)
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
    void add_flows();
    void add_line_cuts();
    void add_objective();

    Solution read_model(const z3::model& model, long long spent) const;
    std::vector<std::pair<int, std::vector<int>>> drop_islands(Solution& solution,
                                                                const z3::model& model) const;
    std::string fault_in(const Solution& solution) const;

    bool fixed(int object) const { return problem_.objects[object].fixed_net >= 0; }
    bool allows(int object, int net) const {
        return std::binary_search(domain_[object].begin(), domain_[object].end(), net);
    }
    Literal holds(int object, int net) const;
    z3::expr named(const std::string& name) { return ctx_->bool_const(name.c_str()); }

    const Problem& problem_;
    std::vector<ShapeRef> shapes_;
    std::vector<Contact> contacts_;
    std::vector<std::vector<int>> domain_;      // nets each object may hold, sorted
    std::vector<std::vector<int>> neighbours_;  // objects touching on a conducting layer
    std::vector<int> fixed_root_;               // per net: first fixed object or -1

    std::unique_ptr<z3::context> ctx_;
    std::unique_ptr<z3::optimize> optimizer_;
    std::vector<std::vector<z3::expr>> choice_;  // per object, parallel to domain_
    std::vector<z3::expr> used_;
    std::vector<std::vector<std::pair<int, z3::expr>>> root_choice_;  // per net: object, literal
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
        auto found = index_of.find(key);
        if (found != index_of.end()) return contacts_[found->second];
        index_of.emplace(key, (int)contacts_.size());
        Contact contact;
        contact.first = key.first;
        contact.second = key.second;
        contacts_.push_back(contact);
        return contacts_.back();
    };

    // Sweep along x; a pair matters only within the widest rule
    for (size_t i = 0; i < shapes_.size(); ++i) {
        const ShapeRef& a = shapes_[i];
        for (size_t j = i + 1; j < shapes_.size(); ++j) {
            const ShapeRef& b = shapes_[j];
            if ((long long)b.rect.x0 - a.rect.x1 > reach) break;
            if (a.object == b.object) continue;
            bool conducting = a.layer == b.layer && conducts(a.layer);
            if (fixed(a.object) && fixed(b.object) && !conducting) continue;

            bool touching = touches(a.rect, b.rect);
            bool adjacent = conducting && touching;
            const auto& rules = rules_by_pair[(int)a.layer * kLayerCount + (int)b.layer];
            if (!adjacent && rules.empty()) continue;
            long long distance = distance_squared(a.rect, b.rect);

            bool exclusive = false, same_net = adjacent, needs_bridge = false;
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

            // Pairs of fixed objects only count for connectivity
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
        std::sort(contact.gaps.begin(), contact.gaps.end());
        contact.gaps.erase(std::unique(contact.gaps.begin(), contact.gaps.end()), contact.gaps.end());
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
        if (contact.exclusive) {
            nets.clear();
            continue;
        }
        bool keep = allows(candidate, net);
        for (size_t g = 0; keep && g < contact.gaps.size(); ++g) {
            keep = false;
            for (int bridge : contact.bridges[g]) keep |= may_hold(bridge, net);
        }
        nets.clear();
        if (keep) nets.push_back(net);
    }

    // Keep a net only where it can reach the net's terminals
    std::vector<int> mark(object_count, -1);
    for (int n = 0; n < net_count; ++n) {
        std::vector<int> queue;
        for (int o = 0; o < object_count; ++o)
            if (objects[o].fixed_net == n) queue.push_back(o);
        for (const auto& group : problem_.nets[n].terminal_groups)
            for (int o : group)
                if (allows(o, n)) queue.push_back(o);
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

// Give each candidate one Boolean per net it may hold
void Router::add_choices() {
    int object_count = (int)problem_.objects.size();
    choice_.assign(object_count, {});
    used_.clear();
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
            optimizer_->add(used_[o] == z3::mk_or(all));
            optimizer_->add(z3::atmost(all, 1));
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
            optimizer_->add(!used_[a] || !used_[b]);
            continue;
        }

        // Both used means one net; one direction suffices with at most one net each
        int from = fixed(a) ? b : a, to = from == a ? b : a;
        for (int n : domain_[from]) {
            z3::expr chosen = *holds(from, n);
            Literal other = holds(to, n);
            if (!other)
                optimizer_->add(!chosen || !used_[to]);
            else if (!fixed(to))
                optimizer_->add(!chosen || !used_[to] || *other);
        }

        // Same net needs every gap covered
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
                optimizer_->add(z3::mk_or(clause));
            }
    }
}

// Require a used object in every terminal group and a pin where asked
void Router::add_terminals() {
    const auto& nets = problem_.nets;
    for (int n = 0; n < (int)nets.size(); ++n) {
        for (const auto& group : nets[n].terminal_groups) {
            z3::expr_vector any(*ctx_);
            for (int o : group)
                if (Literal held = holds(o, n)) any.push_back(*held);
            optimizer_->add(z3::mk_or(any));
        }
        if (nets[n].needs_pin) {
            z3::expr_vector any(*ctx_);
            for (int o = 0; o < (int)problem_.objects.size(); ++o)
                if (problem_.objects[o].pin_site)
                    if (Literal held = holds(o, n)) any.push_back(*held);
            optimizer_->add(z3::mk_or(any));
        }
    }
}

// Join every terminal to its net's root with a path of unit flow, one
// commodity per terminal. Each object passes at most one unit in and out, so
// the path from the root cannot end anywhere but in a sink, and stray cycles
// connect nothing.
void Router::add_flows() {
    const auto& objects = problem_.objects;
    const auto& nets = problem_.nets;
    int object_count = (int)objects.size();
    root_choice_.assign(nets.size(), {});

    for (int n = 0; n < (int)nets.size(); ++n) {
        std::string net_stem = "f" + std::to_string(n) + "_";

        // Choose the root: the first fixed object, else one of the first group
        std::vector<std::pair<int, z3::expr>> sources;
        if (fixed_root_[n] >= 0) {
            sources.push_back({fixed_root_[n], ctx_->bool_val(true)});
        } else if (!nets[n].terminal_groups.empty()) {
            std::vector<int> group = nets[n].terminal_groups.front();
            std::sort(group.begin(), group.end());
            group.erase(std::unique(group.begin(), group.end()), group.end());
            z3::expr_vector all(*ctx_);
            for (int o : group) {
                Literal held = holds(o, n);
                if (!held) continue;
                z3::expr root = named("r" + std::to_string(n) + "_" + std::to_string(o));
                optimizer_->add(!root || *held);
                sources.push_back({o, root});
                all.push_back(root);
            }
            optimizer_->add(z3::mk_or(all));
            if (all.size() > 1) optimizer_->add(z3::atmost(all, 1));
        }
        root_choice_[n] = sources;
        if (sources.empty()) continue;

        // List the sink sets; items already holding a fixed object of the net are joined by its own
        std::vector<std::vector<int>> sinks;
        for (int o = 0; o < object_count; ++o)
            if (objects[o].fixed_net == n && o != fixed_root_[n]) sinks.push_back({o});
        for (size_t g = 0; g < nets[n].terminal_groups.size(); ++g) {
            if (g == 0 && fixed_root_[n] < 0) continue;
            std::vector<int> group;
            bool joined = false;
            for (int o : nets[n].terminal_groups[g]) {
                joined |= objects[o].fixed_net == n;
                if (allows(o, n)) group.push_back(o);
            }
            if (joined) continue;
            std::sort(group.begin(), group.end());
            group.erase(std::unique(group.begin(), group.end()), group.end());
            sinks.push_back(group);
        }
        if (nets[n].needs_pin) {
            std::vector<int> pins;
            bool joined = false;
            for (int o = 0; o < object_count; ++o)
                if (objects[o].pin_site && allows(o, n)) {
                    joined |= fixed(o);
                    pins.push_back(o);
                }
            if (!joined) sinks.push_back(pins);
        }

        // Objects the net may use and its directed edges among them
        std::vector<int> members;
        for (int o = 0; o < object_count; ++o)
            if (allows(o, n)) members.push_back(o);

        for (size_t k = 0; k < sinks.size(); ++k) {
            std::string stem = net_stem + std::to_string(k) + "_";
            std::map<int, z3::expr> is_sink;
            z3::expr_vector sink_choices(*ctx_);
            for (int o : sinks[k]) {
                z3::expr sink = sinks[k].size() == 1 ? ctx_->bool_val(true) : named(stem + "t" + std::to_string(o));
                if (sinks[k].size() > 1) {
                    optimizer_->add(!sink || *holds(o, n));
                    sink_choices.push_back(sink);
                }
                is_sink.emplace(o, sink);
            }
            if (sinks[k].empty()) {
                optimizer_->add(ctx_->bool_val(false));
                continue;
            }
            if (sink_choices.size() > 1) {
                optimizer_->add(z3::mk_or(sink_choices));
                optimizer_->add(z3::atmost(sink_choices, 1));
            }

            // Edge Booleans, indexed by tail
            std::map<std::pair<int, int>, z3::expr> edge;
            for (int o : members)
                for (int p : neighbours_[o]) {
                    if (!allows(p, n)) continue;
                    z3::expr flow = named(stem + std::to_string(o) + "_" + std::to_string(p));
                    if (!fixed(p)) optimizer_->add(!flow || *holds(p, n));
                    edge.emplace(std::make_pair(o, p), flow);
                }

            for (int o : members) {
                z3::expr_vector in(*ctx_), out(*ctx_);
                for (int p : neighbours_[o]) {
                    if (!allows(p, n)) continue;
                    in.push_back(edge.at({p, o}));
                    out.push_back(edge.at({o, p}));
                }
                z3::expr source = ctx_->bool_val(false);
                for (const auto& [object, literal] : sources)
                    if (object == o) source = literal;
                auto found = is_sink.find(o);
                z3::expr sink = found == is_sink.end() ? ctx_->bool_val(false) : found->second;

                if (in.size() > 1) optimizer_->add(z3::atmost(in, 1));
                if (out.size() > 1) optimizer_->add(z3::atmost(out, 1));
                z3::expr any_in = in.empty() ? ctx_->bool_val(false) : z3::mk_or(in);
                z3::expr any_out = out.empty() ? ctx_->bool_val(false) : z3::mk_or(out);

                // Flow in or starting here leaves or ends here, and the reverse
                optimizer_->add(z3::implies(any_in || source, any_out || sink));
                optimizer_->add(z3::implies(any_out || sink, any_in || source));
                optimizer_->add(z3::implies(source, !any_in));
                optimizer_->add(z3::implies(sink, !any_out));
            }
        }
    }
}

// Every line that separates two terminals of a net must be crossed by a used
// object of that net. The flows imply these, but z3 finds the wire bound far
// sooner with them stated.
void Router::add_line_cuts() {
    const auto& objects = problem_.objects;
    int object_count = (int)objects.size();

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

        // Run lines halfway between neighbouring edges, in doubled units
        std::vector<long long> edges;
        for (const ShapeRef& shape : shapes_)
            if (conducts(shape.layer)) {
                edges.push_back(low(shape.rect));
                edges.push_back(high(shape.rect));
            }
        std::sort(edges.begin(), edges.end());
        edges.erase(std::unique(edges.begin(), edges.end()), edges.end());

        // Find each net's span between the nearest edges of its outermost required items
        int net_count = (int)problem_.nets.size();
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

        // Ask each net to cross, and the crossing objects to carry all of them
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
            if (crossing_nets.empty()) continue;
            if (crossing == previous_objects && crossing_nets == previous_nets) continue;
            previous_objects = crossing;
            previous_nets = crossing_nets;

            for (int n : crossing_nets) {
                z3::expr_vector any(*ctx_);
                for (int o : crossing)
                    if (Literal held = holds(o, n)) any.push_back(*held);
                optimizer_->add(z3::mk_or(any));
            }
            if (crossing_nets.size() < 2 || std::getenv("TAVEL_NO_CAPACITY")) continue;
            z3::expr_vector carriers(*ctx_);
            for (int o : crossing)
                if (!fixed(o)) carriers.push_back(used_[o]);
            optimizer_->add(z3::atleast(carriers, (unsigned)crossing_nets.size()));
        }
    }
}

// Least met1 first, then least wire
void Router::add_objective() {
    const auto& objects = problem_.objects;
    z3::symbol met1_id = ctx_->str_symbol("met1");
    z3::symbol wire_id = ctx_->str_symbol("wire");
    for (int pass = 0; pass < 2; ++pass)
        for (int o = 0; o < (int)objects.size(); ++o) {
            if (fixed(o) || domain_[o].empty()) continue;
            int cost = pass == 0 ? objects[o].met1_cost : objects[o].wire_cost;
            if (cost == 0) continue;
            Z3_optimize_assert_soft(*ctx_, *optimizer_, !used_[o], std::to_string(cost).c_str(),
                                    pass == 0 ? met1_id : wire_id);
        }
}

Solution Router::read_model(const z3::model& model, long long spent) const {
    const auto& objects = problem_.objects;
    Solution solution;
    solution.rlimit_used = spent;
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

// Free the objects that are not joined to their net's root. Flows reach every
// terminal, so these only ever cost nothing or fill a notch; the islands are
// returned so that a fill can be forced to connect.
std::vector<std::pair<int, std::vector<int>>> Router::drop_islands(Solution& solution,
                                                                   const z3::model& model) const {
    std::vector<std::pair<int, std::vector<int>>> islands;
    int object_count = (int)problem_.objects.size();
    std::vector<char> reached(object_count, 0);
    for (int n = 0; n < (int)problem_.nets.size(); ++n) {
        std::vector<int> queue;
        for (const auto& [object, literal] : root_choice_[n])
            if (model.eval(literal, true).is_true() && solution.net_of[object] == n) queue.push_back(object);
        for (int o : queue) reached[o] = 1;
        for (size_t head = 0; head < queue.size(); ++head)
            for (int next : neighbours_[queue[head]])
                if (!reached[next] && solution.net_of[next] == n) {
                    reached[next] = 1;
                    queue.push_back(next);
                }
    }

    // Group the rest into components per net
    std::vector<char> seen(reached);
    for (int o = 0; o < object_count; ++o) {
        int n = solution.net_of[o];
        if (n < 0 || seen[o]) continue;
        std::vector<int> component{o};
        seen[o] = 1;
        for (size_t head = 0; head < component.size(); ++head)
            for (int next : neighbours_[component[head]])
                if (!seen[next] && solution.net_of[next] == n) {
                    seen[next] = 1;
                    component.push_back(next);
                }
        std::sort(component.begin(), component.end());
        islands.push_back({n, component});
    }
    for (const auto& island : islands)
        for (int o : island.second) solution.net_of[o] = -1;
    return islands;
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

Solution Router::run(const std::string& context) {
    validate(problem_);
    collect_contacts();
    find_bridges();
    prune_domains();

    // Seed z3 before the context exists; these are global parameters
    z3::set_param("smt.random_seed", (int)problem_.seed);
    z3::set_param("sat.random_seed", (int)problem_.seed);
    z3::set_param("parallel.enable", false);
    z3::config config;
    config.set("rlimit", std::to_string(problem_.rlimit).c_str());
    ctx_ = std::make_unique<z3::context>(config);
    optimizer_ = std::make_unique<z3::optimize>(*ctx_);
    if (const char* extra = std::getenv("TAVEL_Z3_GLOBAL")) {
        std::string text = extra;
        size_t start = 0;
        while (start < text.size()) {
            size_t end = text.find(',', start);
            if (end == std::string::npos) end = text.size();
            std::string item = text.substr(start, end - start);
            size_t eq = item.find('=');
            z3::set_param(item.substr(0, eq).c_str(), item.substr(eq + 1).c_str());
            start = end + 1;
        }
    }
    if (const char* extra = std::getenv("TAVEL_Z3_OPT")) {
        std::string text = extra;
        size_t start = 0;
        z3::params params(*ctx_);
        while (start < text.size()) {
            size_t end = text.find(',', start);
            if (end == std::string::npos) end = text.size();
            std::string item = text.substr(start, end - start);
            size_t eq = item.find('=');
            std::string key = item.substr(0, eq), value = item.substr(eq + 1);
            if (value == "true" || value == "false") params.set(key.c_str(), value == "true");
            else if (isdigit(value[0])) params.set(key.c_str(), (unsigned)std::stoul(value));
            else params.set(key.c_str(), ctx_->str_symbol(value.c_str()));
            start = end + 1;
        }
        optimizer_->set(params);
    }

    add_choices();
    add_spacing();
    add_terminals();
    add_flows();
    if (!std::getenv("TAVEL_NO_CUTS")) add_line_cuts();
    add_objective();

    std::string limit_text = "z3 stopped at rlimit " + std::to_string(problem_.rlimit) +
                             " before proving the optimum";
    for (;;) {
        if (std::getenv("TAVEL_ROUTE_VERBOSE")) z3::set_param("verbose", 2);
        z3::check_result result = optimizer_->check();
        if (std::getenv("TAVEL_ROUTE_STATS")) std::cerr << optimizer_->statistics() << "\n";

        long long spent = 0;
        z3::stats statistics = optimizer_->statistics();
        for (unsigned i = 0; i < statistics.size(); ++i)
            if (statistics.key(i) == "rlimit count")
                spent = statistics.is_uint(i) ? (long long)statistics.uint_value(i)
                                              : (long long)statistics.double_value(i);

        // Read the model of a sat result only
        if (result == z3::unknown) refuse(problem_, limit_text);
        if (result == z3::unsat) {
            std::string message = "no routing exists";
            if (!context.empty()) message += " (" + context + ")";
            refuse(problem_, message);
        }
        if (spent >= problem_.rlimit) refuse(problem_, limit_text);

        z3::model model = optimizer_->get_model();
        Solution solution = read_model(model, spent);
        auto islands = drop_islands(solution, model);
        std::string fault = fault_in(solution);
        if (fault.empty()) {
            for (int o = 0; o < (int)problem_.objects.size(); ++o)
                if (solution.net_of[o] >= 0 && !fixed(o)) {
                    solution.met1_cost += problem_.objects[o].met1_cost;
                    solution.wire_cost += problem_.objects[o].wire_cost;
                }
            return solution;
        }
        if (islands.empty()) refuse(problem_, "z3 model breaks the routing rules: " + fault);

        // Make each island connect through its border, or go unused
        for (const auto& [net, island] : islands) {
            z3::expr_vector border(*ctx_);
            for (int o : island)
                for (int next : neighbours_[o])
                    if (!std::binary_search(island.begin(), island.end(), next))
                        if (Literal held = holds(next, net)) border.push_back(*held);
            for (int o : island)
                if (!fixed(o)) optimizer_->add(!*holds(o, net) || z3::mk_or(border));
        }
    }
}

}  // namespace

Solution solve(const Problem& problem, const std::string& context) {
    Router router(problem);
    return router.run(context);
}

}  // namespace tavel::route
