// Candidate routes by maze search
#pragma once

#include <functional>
#include <queue>
#include <utility>
#include <vector>

#include "route/rules.h"

namespace tavel::route {

// An extra cost at or above this keeps the search off an object
inline constexpr long long kBlocked = 1LL << 50;

class CandidateSearch {
public:
    explicit CandidateSearch(const RuleTable& rules);

    // Search up to `count` routes of `net` that pass the rule check and are not
    // in `known` yet, with `history` added to each object's cost. Every search
    // and every rejected tree is counted in `statistics`.
    std::vector<Candidate> generate(int net, int count, const std::vector<long long>& history,
                                    const std::vector<Candidate>& known, Statistics& statistics);

    // One least-cost tree of `net`, or an empty net index (-1) when no tree exists
    Candidate tree(int net, int met1_weight, const std::vector<long long>& extra_cost);

    // The route with a least-cost li1 stub to each of its `count` nearest pin
    // points, one variant each, for a net that needs a pin
    std::vector<Candidate> pin_variants(const Candidate& route, int count, int met1_weight,
                                        const std::vector<long long>& extra_cost);

private:
    using Queue = std::priority_queue<std::pair<long long, int>, std::vector<std::pair<long long, int>>,
                                      std::greater<std::pair<long long, int>>>;

    void relax(int u, long long d, int net, int met1_weight, const std::vector<long long>& extra_cost,
               std::vector<long long>& distance, std::vector<int>& parent, Queue& queue);
    long long cost(int object, int met1_weight, const std::vector<long long>& extra_cost) const;
    bool legal(int object, int net) const;

    const RuleTable& rules_;
    bool has_met1_ = false;

    // Search state, reused between searches
    std::vector<char> in_tree_, fixed_here_;
    std::vector<int> chain_stamp_;
    int stamp_ = 0;
};

}  // namespace tavel::route
