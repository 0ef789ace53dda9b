// Route selection with z3
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "route/rules.h"

namespace tavel::route {

// The z3 release that the committed layouts were made with. Another release
// can pick another of two equally cheap routings and counts rlimit
// differently, so a committed view would no longer match its rebuild.
inline constexpr const char* kZ3Version = "4.13.3";

// The version of the linked z3 library, as major.minor.build
std::string z3_version();

// Refuse any z3 release but kZ3Version with an Error naming both
void require_z3_version(const std::string& found);

struct Selection {
    bool found = false;
    std::vector<int> net_of;  // per object: net index or -1
    int met1_cost = 0;
    int wire_cost = 0;
    int calls = 0;
    long long rlimit_total = 0;
    long long rlimit_most = 0;
};

// Choose for every net a connected set of the objects that its domain in
// `rules` allows (the union of its candidate routes), with one pin point where
// it needs a pin and every rule met, then lower met1 and then wire by asking
// z3 for a cheaper choice until it answers unsat. An unsat first answer
// returns with `found` false. A call that ends unknown at `rlimit` throws
// Error through `rules`, and its model is never read.
// A legal `start` routing, when given, is the first choice, so the lowering
// starts from its costs.
Selection select_routes(const RuleTable& rules, long long rlimit, std::ostream* progress = nullptr,
                        const std::vector<int>* start = nullptr);

}  // namespace tavel::route
