// Candidate routes by maze search
#include "route/candidates.h"

#include <algorithm>
#include <climits>
#include <functional>
#include <queue>
#include <utility>

namespace tavel::route {

namespace {

// met1 weights of successive searches. The selection lowers met1 first, so
// most searches price it high, and every other one leaves it cheap to find
// routes that cross other nets.
constexpr int kMet1Weights[] = {8, 2};

// Cost added to the objects of a route already found in this round, and to
// those of a tree that failed the rule check
constexpr int kSpreadCost = 3;
constexpr int kRejectCost = 6;

// Pin stubs tried on each route of a net that needs a pin
constexpr int kPinVariants = 4;

}  // namespace

CandidateSearch::CandidateSearch(const RuleTable& rules) : rules_(rules) {
    const auto& objects = rules.problem().objects;
    for (const Object& object : objects) has_met1_ |= object.met1_cost > 0;
    in_tree_.assign(objects.size(), 0);
    fixed_here_.assign(objects.size(), 0);
    chain_stamp_.assign(objects.size(), 0);
}

long long CandidateSearch::cost(int object, int met1_weight, const std::vector<long long>& extra_cost) const {
    if (rules_.fixed(object)) return 0;
    const Object& o = rules_.problem().objects[object];
    return (long long)o.wire_cost + (long long)met1_weight * o.met1_cost + extra_cost[object];
}

// An object may join when it breaks no rule against the tree, the net's fixed
// objects and the path that leads to it (marked with the current stamp). A
// notch against a fixed object that no path has reached yet is left to the
// rule check of the whole tree, because the step that reaches the object
// usually bridges it.
bool CandidateSearch::legal(int object, int net) const {
    if (rules_.fixed(object)) return true;
    auto present = [&](int o) { return in_tree_[o] || chain_stamp_[o] == stamp_; };
    for (int index : rules_.contacts_of(object)) {
        const Contact& contact = rules_.contact(index);
        int other = rules_.other(contact, object);
        if (rules_.fixed(other) && rules_.problem().objects[other].fixed_net != net) return false;
        if (contact.exclusive && (present(other) || fixed_here_[other])) return false;
        if (!present(other)) continue;
        for (const auto& bridges : contact.bridges) {
            bool bridged = false;
            for (int bridge : bridges) bridged |= present(bridge) || fixed_here_[bridge];
            if (!bridged) return false;
        }
    }
    return true;
}

// Offer each neighbour of `u` that the net may use and that breaks no rule
// against the path to `u`
void CandidateSearch::relax(int u, long long d, int net, int met1_weight, const std::vector<long long>& extra_cost,
                            std::vector<long long>& distance, std::vector<int>& parent, Queue& queue) {
    ++stamp_;
    for (int at = u; at >= 0; at = parent[at]) chain_stamp_[at] = stamp_;
    for (int v : rules_.neighbours(u)) {
        if (in_tree_[v] || chain_stamp_[v] == stamp_) continue;
        if (!fixed_here_[v] && (rules_.fixed(v) || !rules_.allows(v, net) || extra_cost[v] >= kBlocked)) continue;
        long long next = d + cost(v, met1_weight, extra_cost);
        if (next >= distance[v]) continue;
        if (!legal(v, net)) continue;
        distance[v] = next;
        parent[v] = u;
        queue.push({next, v});
    }
}

Candidate CandidateSearch::tree(int net, int met1_weight, const std::vector<long long>& extra_cost) {
    const Problem& problem = rules_.problem();
    const auto& objects = problem.objects;
    int object_count = (int)objects.size();
    Candidate none;

    // Mark the net's fixed objects and split them into connected pieces
    std::fill(in_tree_.begin(), in_tree_.end(), 0);
    std::fill(fixed_here_.begin(), fixed_here_.end(), 0);
    const std::vector<int>& fixed = rules_.fixed_objects(net);
    for (int o : fixed) fixed_here_[o] = 1;
    std::vector<int> piece_of(object_count, -1);
    std::vector<std::vector<int>> items;
    for (int start : fixed) {
        if (piece_of[start] >= 0) continue;
        int piece = (int)items.size();
        items.push_back({start});
        piece_of[start] = piece;
        for (size_t head = 0; head < items[piece].size(); ++head)
            for (int next : rules_.neighbours(items[piece][head]))
                if (fixed_here_[next] && piece_of[next] < 0) {
                    piece_of[next] = piece;
                    items[piece].push_back(next);
                }
    }
    int pieces = (int)items.size();

    // Add the terminal groups not met by a fixed object, and the pin
    const Net& n = problem.nets[net];
    for (const auto& group : n.terminal_groups) {
        std::vector<int> members;
        bool met = false;
        for (int o : group) {
            met |= fixed_here_[o] != 0;
            if (!rules_.fixed(o) && rules_.allows(o, net)) members.push_back(o);
        }
        if (met) continue;
        if (members.empty()) return none;
        items.push_back(members);
    }
    // A pin point is sought only when the tree holds none, and it is left out
    // of the route, because the selection picks the pin among all that fit
    int pin_item = -1;
    bool pin_pending = n.needs_pin;
    const std::vector<int>& sites = rules_.pin_sites(net);
    if (n.needs_pin && sites.empty()) return none;
    if (n.needs_pin && items.empty()) {
        pin_item = 0;
        items.push_back(sites);
        pin_pending = false;
    }
    std::vector<std::vector<int>> items_of(object_count);
    for (int i = 0; i < (int)items.size(); ++i)
        for (int o : items[i]) items_of[o].push_back(i);
    std::vector<char> reached(items.size(), 0);

    std::vector<int> tree_objects;
    auto join = [&](int o) {
        if (in_tree_[o]) return;
        in_tree_[o] = 1;
        tree_objects.push_back(o);
        for (int i : items_of[o]) reached[i] = 1;
    };
    auto join_piece = [&](int o) {
        if (piece_of[o] < 0) return;
        for (int member : items[piece_of[o]]) join(member);
    };

    // Seed the tree with the first fixed piece, else grow it from the first item
    std::vector<long long> distance(object_count, LLONG_MAX);
    std::vector<int> parent(object_count, -1);
    int seed_item = -1;
    if (pieces > 0) {
        join_piece(items[0].front());
    } else if (items.size() == 1 && pin_item != 0) {
        int best = -1;
        for (int o : items[0]) {
            if (extra_cost[o] >= kBlocked) continue;
            if (best < 0 || cost(o, met1_weight, extra_cost) < cost(best, met1_weight, extra_cost)) best = o;
        }
        if (best < 0) return none;
        join(best);
    } else if (!items.empty()) {
        seed_item = 0;
    } else {
        none.net = net;
        return none;
    }

    for (;;) {
        bool done = true;
        for (size_t i = 0; i < items.size(); ++i) done &= reached[i] != 0;
        if (done && pin_pending) {
            pin_pending = false;
            bool covered = false;
            for (int site : sites)
                for (int v : rules_.neighbours(site)) covered |= in_tree_[v] && !objects[v].pin_site;
            if (!covered) {
                pin_item = (int)items.size();
                items.push_back(sites);
                reached.push_back(0);
                for (int site : sites) items_of[site].push_back(pin_item);
                done = false;
            }
        }
        if (done) break;

        // Grow a least-cost path from the tree to any item not reached
        std::fill(distance.begin(), distance.end(), LLONG_MAX);
        std::fill(parent.begin(), parent.end(), -1);
        Queue queue;
        if (tree_objects.empty()) {
            for (int o : items[seed_item]) {
                if (extra_cost[o] >= kBlocked) continue;
                distance[o] = cost(o, met1_weight, extra_cost);
                queue.push({distance[o], o});
            }
        } else {
            for (int o : tree_objects) {
                distance[o] = 0;
                queue.push({0, o});
            }
        }
        auto target = [&](int o) {
            if (in_tree_[o]) return false;
            for (int i : items_of[o])
                if (!reached[i] && i != seed_item) return true;
            return false;
        };

        int found = -1;
        while (!queue.empty()) {
            auto [d, u] = queue.top();
            queue.pop();
            if (d != distance[u]) continue;
            if (target(u)) {
                found = u;
                break;
            }

            // A pin point ends a path; nothing is reached through it
            if (objects[u].pin_site && !(tree_objects.empty() && parent[u] < 0)) continue;

            relax(u, d, net, met1_weight, extra_cost, distance, parent, queue);
        }
        if (found < 0) {
            // A lone pin point still needs a wire under it
            if (seed_item >= 0 && items.size() == 1 && pin_item == 0) {
                long long best = LLONG_MAX;
                int best_pin = -1, best_wire = -1;
                for (int pin : items[0])
                    for (int v : rules_.neighbours(pin)) {
                        if (rules_.fixed(v) || !rules_.allows(v, net) || objects[v].pin_site) continue;
                        if (extra_cost[pin] >= kBlocked || extra_cost[v] >= kBlocked) continue;
                        long long total = cost(pin, met1_weight, extra_cost) + cost(v, met1_weight, extra_cost);
                        if (total >= best) continue;
                        ++stamp_;
                        chain_stamp_[pin] = stamp_;
                        if (!legal(v, net)) continue;
                        best = total;
                        best_pin = pin;
                        best_wire = v;
                    }
                if (best_pin < 0) return none;
                join(best_pin);
                join(best_wire);
                break;
            }
            return none;
        }
        for (int at = found; at >= 0; at = parent[at]) {
            join(at);
            join_piece(at);
        }
        seed_item = -1;
    }

    Candidate candidate;
    candidate.net = net;
    for (int o : tree_objects)
        if (!rules_.fixed(o) && !objects[o].pin_site) {
            candidate.objects.push_back(o);
            candidate.met1_cost += objects[o].met1_cost;
            candidate.wire_cost += objects[o].wire_cost;
        }
    std::sort(candidate.objects.begin(), candidate.objects.end());
    return candidate;
}

std::vector<Candidate> CandidateSearch::pin_variants(const Candidate& route, int count, int met1_weight,
                                                     const std::vector<long long>& extra_cost) {
    const Problem& problem = rules_.problem();
    const auto& objects = problem.objects;
    int object_count = (int)objects.size();
    std::vector<Candidate> variants;
    int net = route.net;
    if (net < 0 || !problem.nets[net].needs_pin) return variants;

    // Start from the route and the net's fixed objects
    std::fill(in_tree_.begin(), in_tree_.end(), 0);
    std::fill(fixed_here_.begin(), fixed_here_.end(), 0);
    for (int o : rules_.fixed_objects(net)) fixed_here_[o] = in_tree_[o] = 1;
    for (int o : route.objects) in_tree_[o] = 1;
    std::vector<long long> distance(object_count, LLONG_MAX);
    std::vector<int> parent(object_count, -1);
    Queue queue;
    for (int o = 0; o < object_count; ++o)
        if (in_tree_[o]) {
            distance[o] = 0;
            queue.push({0, o});
        }

    // Grow until enough pin points are reached; a pin point ends its path
    while (!queue.empty() && (int)variants.size() < count) {
        auto [d, u] = queue.top();
        queue.pop();
        if (d != distance[u]) continue;
        if (objects[u].pin_site && !in_tree_[u]) {
            Candidate variant = route;
            for (int at = parent[u]; at >= 0 && !in_tree_[at]; at = parent[at]) {
                variant.objects.push_back(at);
                variant.met1_cost += objects[at].met1_cost;
                variant.wire_cost += objects[at].wire_cost;
            }
            std::sort(variant.objects.begin(), variant.objects.end());
            if (variant.objects.size() > route.objects.size()) variants.push_back(std::move(variant));
            continue;
        }
        if (objects[u].pin_site) continue;
        relax(u, d, net, met1_weight, extra_cost, distance, parent, queue);
    }
    return variants;
}

std::vector<Candidate> CandidateSearch::generate(int net, int count, const std::vector<long long>& history,
                                                 const std::vector<Candidate>& known, Statistics& statistics) {
    std::vector<Candidate> found;
    std::vector<long long> extra = history;
    auto seen = [&](const Candidate& candidate) {
        for (const auto& list : {std::cref(known), std::cref(found)})
            for (const Candidate& other : list.get())
                if (other.objects == candidate.objects) return true;
        return false;
    };

    // Search with alternating met1 weights, making each found route dearer
    int weights = has_met1_ ? 2 : 1;
    for (int search = 0; search < 2 * count && (int)found.size() < count; ++search) {
        Candidate candidate = tree(net, kMet1Weights[search % weights], extra);
        ++statistics.searches;
        if (candidate.net < 0) break;
        std::string fault = rules_.check(candidate);
        if (!fault.empty()) {
            ++statistics.rejected;
            for (int o : candidate.objects) extra[o] += kRejectCost;
            continue;
        }
        for (int o : candidate.objects) extra[o] += kSpreadCost;
        std::vector<Candidate> variants = pin_variants(candidate, kPinVariants, kMet1Weights[0], history);
        if (!seen(candidate)) found.push_back(std::move(candidate));
        for (auto& variant : variants)
            if (rules_.check(variant).empty() && !seen(variant)) found.push_back(std::move(variant));
    }
    return found;
}

}  // namespace tavel::route
