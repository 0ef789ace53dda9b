// Pairwise rule table of a routing problem
#include "route/rules.h"

#include <algorithm>
#include <climits>
#include <map>
#include <tuple>
#include <utility>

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
        case Layer::PinPad: return "pin pad";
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

struct ShapeRef {
    int object;
    Layer layer;
    Rect rect;
};

auto gap_key(const Gap& gap) {
    return std::make_tuple((int)gap.layer, gap.rect.x0, gap.rect.y0, gap.rect.x1, gap.rect.y1);
}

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
    return outer.x0 <= inner.x0 && outer.x1 >= inner.x1 && outer.y0 <= inner.y0 && outer.y1 >= inner.y1;
}

}  // namespace

RuleTable::RuleTable(const Problem& problem) : problem_(problem) {
    validate();
    collect_contacts();
    find_bridges();
    prune_domains();
    find_landings();
}

// List what each via's li1 and met1 can land on
void RuleTable::find_landings() {
    const auto& objects = problem_.objects;
    landings_.assign(objects.size(), {});
    for (int o = 0; o < (int)objects.size(); ++o) {
        // Take only a plain via: li1, mcon and met1 and nothing else
        int layers = 0;
        bool other = false;
        for (const Shape& shape : objects[o].shapes) {
            if (shape.layer == Layer::Li) layers |= 1;
            else if (shape.layer == Layer::Mcon) layers |= 2;
            else if (shape.layer == Layer::Met1) layers |= 4;
            else other = true;
        }
        if (layers != 7 || other || fixed(o)) continue;
        for (Layer layer : {Layer::Li, Layer::Met1}) {
            std::vector<int> side;
            for (int next : neighbours_[o]) {
                if (objects[next].pin_site) continue;
                bool touching = false;
                for (const Shape& mine : objects[o].shapes)
                    for (const Shape& theirs : objects[next].shapes)
                        touching |= mine.layer == layer && theirs.layer == layer && touches(mine.rect, theirs.rect);
                if (touching) side.push_back(next);
            }
            landings_[o].push_back(side);
        }
    }
}

std::string RuleTable::headed(const std::string& message) const {
    std::string cell = problem_.cell.empty() ? "(unnamed cell)" : problem_.cell;
    return "route " + cell + ": " + message;
}

void RuleTable::refuse(const std::string& message) const { throw Error(headed(message)); }

bool RuleTable::allows(int object, int net) const {
    return std::binary_search(domain_[object].begin(), domain_[object].end(), net);
}

std::vector<int> RuleTable::fitting_pins(const Candidate& candidate) const {
    const auto& objects = problem_.objects;
    int n = candidate.net;
    std::vector<int> fitting;
    if (n < 0 || n >= (int)problem_.nets.size()) return fitting;
    std::vector<char> present(objects.size(), 0);
    for (int o : fixed_of_[n]) present[o] = 1;
    for (int o : candidate.objects) present[o] = 1;
    for (int site : pins_of_[n]) {
        bool carried = false;
        for (int v : neighbours_[site]) carried |= present[v] && !objects[v].pin_site;
        if (!carried) continue;
        bool fits = true;
        for (int index : contacts_of_[site]) {
            const Contact& contact = contacts_[index];
            int p = other(contact, site);
            if (fixed(p) && objects[p].fixed_net != n) fits = false;
            if (!fits || !present[p]) continue;
            if (contact.exclusive) fits = false;
            for (size_t g = 0; fits && g < contact.gaps.size(); ++g) {
                bool bridged = false;
                for (int bridge : contact.bridges[g]) bridged |= present[bridge] != 0;
                fits = bridged;
            }
        }
        if (fits) fitting.push_back(site);
    }
    return fitting;
}

void RuleTable::validate() const {
    const Problem& problem = problem_;
    int net_count = (int)problem.nets.size();
    int object_count = (int)problem.objects.size();
    if (problem.limits.candidates < 1)
        refuse("candidates per net is " + std::to_string(problem.limits.candidates) + ", below 1");
    if (problem.limits.rounds < 1) refuse("round count is " + std::to_string(problem.limits.rounds) + ", below 1");
    if (problem.limits.rlimit <= 0) refuse("no rlimit given");
    if (problem.limits.met1_target < 0 || problem.limits.wire_target < 0)
        refuse("cost targets of met1 " + std::to_string(problem.limits.met1_target) + " and wire " +
               std::to_string(problem.limits.wire_target) + ", below 0");
    if (problem.limits.rlimit > (long long)UINT_MAX)
        refuse("rlimit " + std::to_string(problem.limits.rlimit) + " is above z3's limit of " +
               std::to_string(UINT_MAX));
    if ((int)problem.join_width.size() != kLayerCount)
        refuse("join widths are given for " + std::to_string(problem.join_width.size()) + " layers, not " +
               std::to_string(kLayerCount));
    for (const Object& object : problem.objects) {
        if (object.fixed_net < -1 || object.fixed_net >= net_count)
            refuse("object " + object.name + " has fixed net " + std::to_string(object.fixed_net) + " out of range");
        for (int net : object.allowed_nets)
            if (net < 0 || net >= net_count)
                refuse("object " + object.name + " allows net " + std::to_string(net) + " out of range");
        if (object.met1_cost < 0 || object.wire_cost < 0) refuse("object " + object.name + " has a negative cost");
        if (object.shapes.empty()) refuse("object " + object.name + " has no shapes");
        for (const Shape& shape : object.shapes)
            if (shape.rect.x0 > shape.rect.x1 || shape.rect.y0 > shape.rect.y1)
                refuse("object " + object.name + " has an inverted " + layer_name(shape.layer) + " rectangle");
    }
    for (const Net& net : problem.nets)
        for (const auto& group : net.terminal_groups) {
            if (group.empty()) refuse("net " + net.name + " has an empty terminal group");
            for (int index : group)
                if (index < 0 || index >= object_count)
                    refuse("net " + net.name + " names terminal object " + std::to_string(index) + " out of range");
        }
    for (const Rule& rule : problem.rules)
        if (rule.space <= 0) refuse("rule " + rule.name + " has space " + std::to_string(rule.space));
}

// Find every pair of objects close enough to matter
void RuleTable::collect_contacts() {
    const auto& objects = problem_.objects;
    std::vector<ShapeRef> shapes;
    for (int o = 0; o < (int)objects.size(); ++o)
        for (const Shape& shape : objects[o].shapes) shapes.push_back({o, shape.layer, shape.rect});
    std::stable_sort(shapes.begin(), shapes.end(),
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
    for (size_t i = 0; i < shapes.size(); ++i) {
        const ShapeRef& a = shapes[i];
        for (size_t j = i + 1; j < shapes.size(); ++j) {
            const ShapeRef& b = shapes[j];
            if ((long long)b.rect.x0 - a.rect.x1 > reach) break;
            if (a.object == b.object) continue;
            bool conducting = a.layer == b.layer && conducts(a.layer);
            if (fixed(a.object) && fixed(b.object) && !conducting) continue;

            bool touching = touches(a.rect, b.rect);

            // Refuse a corner overlap that would leave a neck under the layer's width
            bool neck = false;
            if (touching && conducting) {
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
    contacts_of_.assign(objects.size(), {});
    for (int c = 0; c < (int)contacts_.size(); ++c) {
        const Contact& contact = contacts_[c];
        contacts_of_[contact.first].push_back(c);
        contacts_of_[contact.second].push_back(c);
        if (!contact.adjacent) continue;
        neighbours_[contact.first].push_back(contact.second);
        neighbours_[contact.second].push_back(contact.first);
    }
    for (auto& list : neighbours_) std::sort(list.begin(), list.end());
}

// List the objects whose shapes cover each gap
void RuleTable::find_bridges() {
    constexpr int kBinWidth = 1000;
    const auto& objects = problem_.objects;
    std::vector<ShapeRef> shapes;
    for (int o = 0; o < (int)objects.size(); ++o)
        for (const Shape& shape : objects[o].shapes)
            if (conducts(shape.layer)) shapes.push_back({o, shape.layer, shape.rect});
    if (shapes.empty()) return;
    int left = INT_MAX, right = INT_MIN;
    for (const ShapeRef& shape : shapes) {
        left = std::min(left, shape.rect.x0);
        right = std::max(right, shape.rect.x1);
    }
    int bin_count = (int)(((long long)right - left) / kBinWidth) + 1;
    auto bin_of = [&](int x) {
        return (int)std::clamp(((long long)x - left) / kBinWidth, 0LL, (long long)bin_count - 1);
    };

    // Bin conducting shapes by layer and x
    std::vector<std::vector<int>> bins((size_t)kLayerCount * bin_count);
    for (int s = 0; s < (int)shapes.size(); ++s)
        for (int bin = bin_of(shapes[s].rect.x0); bin <= bin_of(shapes[s].rect.x1); ++bin)
            bins[(size_t)shapes[s].layer * bin_count + bin].push_back(s);

    for (Contact& contact : contacts_) {
        contact.bridges.assign(contact.gaps.size(), {});
        for (size_t g = 0; g < contact.gaps.size(); ++g) {
            const Gap& gap = contact.gaps[g];
            std::vector<int>& found = contact.bridges[g];
            for (int s : bins[(size_t)gap.layer * bin_count + bin_of(gap.rect.x0)]) {
                const ShapeRef& shape = shapes[s];
                if (shape.object == contact.first || shape.object == contact.second) continue;
                if (covers(shape.rect, gap.rect)) found.push_back(shape.object);
            }
            std::sort(found.begin(), found.end());
            found.erase(std::unique(found.begin(), found.end()), found.end());
        }
    }
}

// Narrow each object's nets before any search
void RuleTable::prune_domains() {
    const auto& objects = problem_.objects;
    int object_count = (int)objects.size();
    int net_count = (int)problem_.nets.size();
    domain_.assign(object_count, {});
    fixed_of_.assign(net_count, {});
    for (int o = 0; o < object_count; ++o) {
        if (fixed(o)) {
            domain_[o].assign(1, objects[o].fixed_net);
            fixed_of_[objects[o].fixed_net].push_back(o);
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

    // Drop a net where it cannot reach the net's terminals. A net with no
    // terminal at all (a pin alone) keeps its whole domain.
    std::vector<int> mark(object_count, -1);
    for (int n = 0; n < net_count; ++n) {
        std::vector<int> queue = fixed_of_[n];
        for (const auto& group : problem_.nets[n].terminal_groups)
            for (int o : group)
                if (allows(o, n) && mark[o] != n) {
                    mark[o] = n;
                    queue.push_back(o);
                }
        if (queue.empty()) continue;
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

    // List each net's pin points
    pins_of_.assign(net_count, {});
    for (int o = 0; o < object_count; ++o)
        if (objects[o].pin_site)
            for (int n : domain_[o]) pins_of_[n].push_back(o);
}

std::string RuleTable::check(const Candidate& candidate) const {
    const auto& objects = problem_.objects;
    int n = candidate.net;
    if (n < 0 || n >= (int)problem_.nets.size()) return "a route names net " + std::to_string(n);
    const Net& net = problem_.nets[n];

    // Mark what is present: the route and the net's fixed objects
    std::vector<char> present(objects.size(), 0);
    std::vector<int> members = fixed_of_[n];
    for (int o : members) present[o] = 1;
    for (int o : candidate.objects) {
        if (o < 0 || o >= (int)objects.size()) return "net " + net.name + " uses object " + std::to_string(o);
        if (fixed(o)) return "net " + net.name + " lists fixed object " + objects[o].name;
        if (!allows(o, n)) return objects[o].name + " may not hold net " + net.name;
        if (present[o]) return "net " + net.name + " lists " + objects[o].name + " twice";
        present[o] = 1;
        members.push_back(o);
    }

    // Hold every pair that involves the route to the rules
    for (int o : candidate.objects)
        for (int index : contacts_of_[o]) {
            const Contact& contact = contacts_[index];
            int p = other(contact, o);
            const std::string pair = objects[o].name + " and " + objects[p].name;
            if (fixed(p) && objects[p].fixed_net != n) return pair + " hold different nets";
            if (!present[p]) continue;
            if (contact.exclusive) return pair + " are both used";
            for (size_t g = 0; g < contact.gaps.size(); ++g) {
                bool bridged = false;
                for (int bridge : contact.bridges[g]) bridged |= present[bridge] != 0;
                if (!bridged) return pair + " leave a " + std::string(layer_name(contact.gaps[g].layer)) + " notch";
            }
        }

    // Land every via on li1 and on met1 of the net. A via alone on either
    // layer is a pad below li.6 or m1.6, which the emitter does not fill.
    for (int o : candidate.objects) {
        const auto& sides = landings_[o];
        for (size_t side = 0; side < sides.size(); ++side) {
            bool landed = false;
            for (int next : sides[side]) landed |= present[next] != 0;
            if (!landed)
                return objects[o].name + " has no " + (side == 0 ? "li1" : "met1") + " of net " + net.name +
                       " beside it";
        }
    }

    // Require the terminals and the pin
    for (const auto& group : net.terminal_groups) {
        bool any = false;
        for (int o : group) any |= present[o] != 0;
        if (!any) return "net " + net.name + " misses a terminal";
    }
    if (net.needs_pin) {
        bool pinned = false;
        for (int o : candidate.objects) pinned |= objects[o].pin_site;
        if (!pinned && fitting_pins(candidate).empty()) return "net " + net.name + " has no pin point that fits";
        if (pinned && members.size() < 2) return "net " + net.name + " has a pin point on no wire";
    }

    // Require one connected piece
    if (members.empty()) return "";
    std::vector<char> reached(objects.size(), 0);
    std::vector<int> queue{members.front()};
    reached[members.front()] = 1;
    for (size_t head = 0; head < queue.size(); ++head)
        for (int next : neighbours_[queue[head]])
            if (present[next] && !reached[next]) {
                reached[next] = 1;
                queue.push_back(next);
            }
    if (queue.size() != members.size()) return "net " + net.name + " is split";
    return "";
}

std::string RuleTable::check(const std::vector<int>& net_of) const {
    const auto& objects = problem_.objects;
    int net_count = (int)problem_.nets.size();
    if (net_of.size() != objects.size())
        return "the routing has " + std::to_string(net_of.size()) + " entries for " +
               std::to_string(objects.size()) + " objects";

    // Check fixed objects and each net's route
    std::vector<Candidate> routes(net_count);
    for (int n = 0; n < net_count; ++n) routes[n].net = n;
    for (int o = 0; o < (int)objects.size(); ++o) {
        int n = net_of[o];
        if (fixed(o)) {
            if (n != objects[o].fixed_net) return objects[o].name + " lost its fixed net";
            continue;
        }
        if (n < -1 || n >= net_count) return objects[o].name + " holds net " + std::to_string(n);
        if (n >= 0) routes[n].objects.push_back(o);
    }
    for (const Candidate& route : routes) {
        std::string fault = check(route);
        if (!fault.empty()) return fault;

        // Require the pin point itself, not only a place for one
        if (!problem_.nets[route.net].needs_pin) continue;
        bool pinned = false;
        for (int o : route.objects) pinned |= objects[o].pin_site;
        if (!pinned) return "net " + problem_.nets[route.net].name + " holds no pin point";
    }

    // Keep different nets apart
    for (const Contact& contact : contacts_) {
        int a = net_of[contact.first], b = net_of[contact.second];
        if (a < 0 || b < 0 || a == b) continue;
        return objects[contact.first].name + " and " + objects[contact.second].name + " hold different nets";
    }
    return "";
}

}  // namespace tavel::route
