// In-cell routing
#include "route/router.h"

#include <algorithm>
#include <cmath>
#include <chrono>
#include <climits>
#include <functional>
#include <sstream>
#include <utility>

#include "route/candidates.h"
#include "route/rules.h"
#include "route/selection.h"

namespace tavel::route {

namespace {

// Negotiation prices, as in PathFinder. On top of its route cost, an object
// costs its history plus its base and history times the present factor for
// each other current route that uses or touches it, so a shared object always
// costs more than a free one of the same base. The factor starts at
// kPresentStart and grows by kPresentGrowth each round, and a net adds the
// base to its own history of every object where its current route clashes.
constexpr double kPresentStart = 0.5;
constexpr double kPresentGrowth = 1.3;
constexpr double kPresentMost = 1e9;
constexpr double kMet1Weight = 8;

// Weight of the pin pads' soft cost once a selection has failed; it doubles
// after each further failure
constexpr double kPadStart = 0.5;

// More objects than any cell holds, to rank a pad that meets its own route last
constexpr long long kObjectsMost = 1000000;

// Ceiling of a negotiated object cost, far below the cost that blocks an object
constexpr long long kMostCost = kBlocked / 1024;

// Base of an object in the negotiation. A pin point costs nothing to route
// but blocks met1 around it, so it is priced like a via pair and moves first.
double congestion_base(const Object& object) {
    if (object.pin_site) return 36.0;
    return std::max(2.0, object.wire_cost + kMet1Weight * object.met1_cost);
}

double seconds_since(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// Rip-up and reroute of every clashing net until the current routes fit
class Negotiation {
public:
    Negotiation(const Problem& problem, Statistics& statistics, std::function<void(const std::string&)> say,
                const RuleTable* pads = nullptr)
        : problem_(problem), rules_(problem), search_(rules_), statistics_(statistics), say_(std::move(say)),
          pads_(pads) {
        int net_count = (int)problem.nets.size();
        int object_count = (int)problem.objects.size();
        pool.assign(net_count, {});
        current.assign(net_count, -1);
        pin.assign(net_count, -1);
        history.assign(net_count, std::vector<long long>(object_count, 0));
        present_.assign(object_count, 0);
        pressure_.assign(object_count, 0);
        stamp_.assign(object_count, -1);
        pad_stamp_.assign(object_count, -1);
    }

    // Add a route to a net's pool, or find it there
    int keep(int net, Candidate candidate) {
        for (int k = 0; k < (int)pool[net].size(); ++k)
            if (pool[net][k].objects == candidate.objects) return k;
        pool[net].push_back(std::move(candidate));
        return (int)pool[net].size() - 1;
    }

    // Search first candidates for every net not given a route
    void seed(int count) {
        for (int n = 0; n < (int)pool.size(); ++n) {
            for (auto& candidate : search_.generate(n, count, history[n], pool[n], statistics_))
                keep(n, std::move(candidate));
            if (current[n] < 0 && !pool[n].empty()) current[n] = 0;
        }
        std::fill(present_.begin(), present_.end(), 0);
        for (int n = 0; n < (int)pool.size(); ++n) {
            choose_pin(n);
            shade(n, 1);
        }
    }

    // Run rounds until no current route clashes; false when `rounds` run out
    bool settle(int rounds, const std::string& phase) {
        int net_count = (int)pool.size();
        int object_count = (int)problem_.objects.size();
        std::vector<long long> cost(object_count);
        for (int round = 1;; ++round) {
            std::vector<int> clash;
            for (int n = 0; n < net_count; ++n)
                if (clashing(n) || (force_ && current[n] >= 0 && !pool[n][current[n]].objects.empty()))
                    clash.push_back(n);
            force_ = false;
            int candidates = 0;
            for (const auto& list : pool) candidates += (int)list.size();
            ++statistics_.rounds;
            std::string names;
            for (int n : clash) names += (names.empty() ? " (" : " ") + problem_.nets[n].name;
            if (!names.empty()) names += ")";
            say_(phase + " round " + std::to_string(round) + ", " + std::to_string(candidates) + " candidates, " +
                 std::to_string(clash.size()) + " nets clash" + names);
            if (clash.empty()) return true;
            if (round >= rounds) return false;

            // Reroute the clashing nets one after another
            double factor = std::min(kPresentMost, kPresentStart * std::pow(kPresentGrowth, round - 1));
            for (int n : clash) {
                shade(n, -1);
                for (int o = 0; o < object_count; ++o) {
                    double base = congestion_base(problem_.objects[o]);
                    double crowd = present_[o] + pad_weight_ * pressure_[o];
                    double price = history[n][o] + (base + history[n][o]) * factor * crowd;
                    cost[o] = std::llround(std::min(price, (double)kMostCost));
                }
                reroute(n, cost, factor);
                shade(n, 1);
            }

            // Make each net pay on the objects where its current route meets another's
            for (int n = 0; n < net_count; ++n) {
                if (current[n] < 0) continue;
                shade(n, -1);
                for (int o : held(n))
                    if (present_[o] > 0) history[n][o] += std::llround(congestion_base(problem_.objects[o]));
                shade(n, 1);
            }
        }
    }

    // Let the pin pads press, harder each time, and reroute every net once more
    void press_pads() {
        pad_weight_ = pad_weight_ == 0 ? kPadStart : std::min(kPresentMost, 2 * pad_weight_);
        force_ = true;
    }

    // The current routes and pin points as one routing
    std::vector<int> routing() const {
        std::vector<int> net_of(problem_.objects.size(), -1);
        for (int o = 0; o < (int)net_of.size(); ++o) net_of[o] = problem_.objects[o].fixed_net;
        for (int n = 0; n < (int)pool.size(); ++n) {
            if (current[n] < 0) continue;
            for (int o : pool[n][current[n]].objects) net_of[o] = n;
            if (pin[n] >= 0) net_of[pin[n]] = n;
        }
        return net_of;
    }

    std::vector<std::vector<Candidate>> pool;
    std::vector<int> current, pin;
    std::vector<std::vector<long long>> history;

private:
    std::vector<int> held(int net) const {
        std::vector<int> objects = pool[net][current[net]].objects;
        if (pin[net] >= 0) objects.push_back(pin[net]);
        return objects;
    }

    // Count, per object, the current routes of other nets that use or touch it
    void shade(int net, int sign) {
        if (current[net] < 0) return;
        ++marks_;
        auto touch = [&](int x) {
            if (stamp_[x] == marks_) return;
            stamp_[x] = marks_;
            present_[x] += sign;
        };
        for (int o : held(net)) {
            touch(o);
            for (int index : rules_.contacts_of(o)) touch(rules_.other(rules_.contact(index), o));
        }

        // Press softly on met1 near a pin point and on pin points near met1
        if (!pads_) return;
        auto press = [&](int x) {
            if (pad_stamp_[x] == marks_) return;
            pad_stamp_[x] = marks_;
            pressure_[x] += sign;
        };
        for (int o : held(net))
            for (int index : pads_->contacts_of(o)) {
                int other = pads_->other(pads_->contact(index), o);
                if (problem_.objects[o].pin_site || problem_.objects[other].pin_site) press(other);
            }
    }

    bool clashing(int net) {
        if (current[net] < 0) return true;
        if (problem_.nets[net].needs_pin && pin[net] < 0) return true;
        shade(net, -1);
        bool clash = false;
        for (int o : held(net)) clash |= present_[o] > 0;
        shade(net, 1);
        return clash;
    }

    // Take the pin point of the current route that meets the fewest other
    // routes, best with its pad clear of the route's own met1
    void choose_pin(int net) {
        pin[net] = -1;
        if (current[net] < 0 || !problem_.nets[net].needs_pin) return;
        const Candidate& route = pool[net][current[net]];
        std::vector<int> clear = pads_ ? pads_->fitting_pins(route) : std::vector<int>{};
        long long best = LLONG_MAX;
        for (int site : rules_.fitting_pins(route)) {
            long long crowd = present_[site] + pressure_[site];
            if (pads_ && std::find(clear.begin(), clear.end(), site) == clear.end()) crowd += kObjectsMost;
            if (crowd < best) {
                best = crowd;
                pin[net] = site;
            }
        }
    }

    // Take the least route under these costs, or for a pinned net the stub
    // variant whose pin point meets the fewest other routes
    void reroute(int net, const std::vector<long long>& cost, double factor) {
        Candidate least = search_.tree(net, (int)kMet1Weight, cost);
        ++statistics_.searches;
        if (least.net < 0) return;
        std::vector<Candidate> options;
        if (rules_.check(least).empty()) options.push_back(least);
        else ++statistics_.rejected;
        if (problem_.nets[net].needs_pin)
            for (auto& variant : search_.pin_variants(least, 4, (int)kMet1Weight, cost))
                if (rules_.check(variant).empty()) options.push_back(std::move(variant));
        long long best = LLONG_MAX;
        for (auto& option : options) {
            long long score = option.wire_cost + (long long)kMet1Weight * option.met1_cost;
            for (int o : option.objects) score += cost[o];
            if (problem_.nets[net].needs_pin) {
                long long fewest = LLONG_MAX;
                for (int site : rules_.fitting_pins(option))
                    fewest = std::min<long long>(fewest, present_[site] + pressure_[site]);
                score += fewest == LLONG_MAX ? kMostCost : fewest * (long long)(100 * factor + 100);
            }
            int index = keep(net, std::move(option));
            if (score < best) {
                best = score;
                current[net] = index;
            }
        }
        choose_pin(net);
    }

    const Problem& problem_;
    RuleTable rules_;
    CandidateSearch search_;
    Statistics& statistics_;
    std::function<void(const std::string&)> say_;
    const RuleTable* pads_;
    std::vector<int> present_, pressure_, stamp_, pad_stamp_;
    double pad_weight_ = 0;
    bool force_ = false;
    int marks_ = 0;
};

}  // namespace

// Drop every used object that its net can do without, with whatever it alone
// joined to the net, in object order until nothing more goes. A routing within
// its targets may carry a stub or a loop that joins nothing.
int prune(const RuleTable& rules, std::vector<int>& net_of) {
    const Problem& problem = rules.problem();
    const auto& objects = problem.objects;
    int net_count = (int)problem.nets.size();
    std::vector<Candidate> routes(net_count);
    for (int n = 0; n < net_count; ++n) routes[n].net = n;
    for (int o = 0; o < (int)objects.size(); ++o)
        if (objects[o].fixed_net < 0 && net_of[o] >= 0) routes[net_of[o]].objects.push_back(o);

    // Keep what the net's fixed objects, else its terminals and pin points, still reach
    std::vector<char> present(objects.size(), 0), reached(objects.size(), 0);
    auto reachable = [&](const Candidate& route) {
        for (int o : route.objects) present[o] = 1;
        std::vector<int> queue = rules.fixed_objects(route.net);
        if (queue.empty()) {
            for (const auto& group : problem.nets[route.net].terminal_groups)
                for (int o : group)
                    if (present[o]) queue.push_back(o);
            for (int o : route.objects)
                if (objects[o].pin_site) queue.push_back(o);
        }
        for (int o : queue) reached[o] = 1;
        for (size_t head = 0; head < queue.size(); ++head)
            for (int next : rules.neighbours(queue[head]))
                if ((present[next] || rules.fixed(next)) && !reached[next]) {
                    if (rules.fixed(next) && objects[next].fixed_net != route.net) continue;
                    reached[next] = 1;
                    queue.push_back(next);
                }
        Candidate kept{route.net, {}, 0, 0};
        for (int o : route.objects)
            if (reached[o]) kept.objects.push_back(o);
        for (int o : route.objects) present[o] = 0;
        for (int o : queue) reached[o] = 0;
        return kept;
    };

    int dropped = 0;
    for (bool changed = true; changed;) {
        changed = false;
        for (Candidate& route : routes)
            for (size_t k = 0; k < route.objects.size();) {
                Candidate without = route;
                without.objects.erase(without.objects.begin() + k);
                without = reachable(without);
                bool pinned = !problem.nets[route.net].needs_pin;
                for (int o : without.objects) pinned |= objects[o].pin_site;
                if (!pinned || !rules.check(without).empty()) {
                    ++k;
                    continue;
                }
                for (int o : route.objects)
                    if (std::find(without.objects.begin(), without.objects.end(), o) == without.objects.end()) {
                        net_of[o] = -1;
                        ++dropped;
                    }
                route = std::move(without);
                changed = true;
            }
    }
    return dropped;
}

Solution solve(const Problem& problem, const std::string& context) {
    require_z3_version(z3_version());
    RuleTable rules(problem);
    int net_count = (int)problem.nets.size();
    int object_count = (int)problem.objects.size();
    Solution solution;
    Statistics& statistics = solution.statistics;
    auto say = [&](const std::string& line) {
        if (problem.progress) *problem.progress << rules.headed(line) << std::endl;
    };

    // Negotiate without the pin pads, which only press on the costs. With them
    // as rules the current routes never settled on the adders, because each
    // pad blocks met1 over several tracks while the pin point costs nothing.
    Problem relaxed = problem;
    for (Object& object : relaxed.objects)
        object.shapes.erase(std::remove_if(object.shapes.begin(), object.shapes.end(),
                                           [](const Shape& shape) { return shape.layer == Layer::PinPad; }),
                            object.shapes.end());
    Negotiation negotiation(relaxed, statistics, say, &rules);
    auto start = std::chrono::steady_clock::now();
    negotiation.seed(problem.limits.candidates);
    statistics.generation_seconds += seconds_since(start);

    for (int attempt = 1;; ++attempt) {
        start = std::chrono::steady_clock::now();
        int left = problem.limits.rounds - statistics.rounds;
        bool settled = left > 0 && negotiation.settle(left, "negotiation");
        double spent = seconds_since(start);
        statistics.generation_seconds += spent;
        if (attempt > 1) statistics.negotiation_seconds += spent;
        if (!settled) {
            std::string message = "no routing within the round count of " + std::to_string(problem.limits.rounds);
            if (!context.empty()) message += " (" + context + ")";
            rules.refuse(message);
        }

        // Let each net use any object of its candidates, with every rule
        start = std::chrono::steady_clock::now();
        Problem merged = problem;
        std::vector<std::vector<char>> in_pool(net_count, std::vector<char>(object_count, 0));
        for (int n = 0; n < net_count; ++n)
            for (const Candidate& candidate : negotiation.pool[n])
                for (int o : candidate.objects) in_pool[n][o] = 1;
        for (int o = 0; o < object_count; ++o) {
            Object& object = merged.objects[o];
            if (object.fixed_net >= 0 || object.pin_site) continue;
            std::vector<int> nets;
            for (int n : object.allowed_nets)
                if (in_pool[n][o]) nets.push_back(n);
            object.allowed_nets = nets;
        }
        RuleTable merged_rules(merged);
        statistics.union_objects = 0;
        for (int o = 0; o < object_count; ++o)
            statistics.union_objects += !merged.objects[o].pin_site && merged.objects[o].fixed_net < 0 &&
                                        !merged_rules.domain(o).empty();
        std::vector<int> negotiated = negotiation.routing();
        Selection selection = select_routes(merged_rules, problem.limits.rlimit,
                                            {problem.limits.met1_target, problem.limits.wire_target}, problem.progress,
                                            &negotiated);
        statistics.selection_seconds += seconds_since(start);
        statistics.selection_calls += selection.calls;
        statistics.rlimit_total += selection.rlimit_total;
        statistics.rlimit_most = std::max(statistics.rlimit_most, selection.rlimit_most);
        statistics.candidates = 0;
        for (const auto& list : negotiation.pool) statistics.candidates += (int)list.size();
        std::ostringstream line;
        line << "selection over the objects of " << statistics.candidates << " candidates, " << selection.calls
             << " z3 calls, largest rlimit " << selection.rlimit_most << " of " << problem.limits.rlimit;
        if (!selection.found) {
            say(line.str() + ": unsat, the pin pads press harder");
            negotiation.press_pads();
            continue;
        }
        // Drop what no net needs and count the costs again
        int dropped = prune(rules, selection.net_of);
        selection.met1_cost = selection.wire_cost = 0;
        for (int o = 0; o < object_count; ++o)
            if (problem.objects[o].fixed_net < 0 && selection.net_of[o] >= 0) {
                selection.met1_cost += problem.objects[o].met1_cost;
                selection.wire_cost += problem.objects[o].wire_cost;
            }
        line << ", " << dropped << " objects dropped, met1 cost " << selection.met1_cost << " within "
             << problem.limits.met1_target << ", wire cost " << selection.wire_cost << " within "
             << problem.limits.wire_target;
        say(line.str());

        // Check the chosen routing as a whole once more, under the full rules
        std::string fault = rules.check(selection.net_of);
        if (!fault.empty()) rules.refuse("the chosen routing breaks the rules: " + fault);
        solution.net_of = selection.net_of;
        solution.met1_cost = selection.met1_cost;
        solution.wire_cost = selection.wire_cost;
        return solution;
    }
}

}  // namespace tavel::route
