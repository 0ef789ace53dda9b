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

struct CostTargets {
    int met1 = 0;
    int wire = 0;
};

// Choose for every net a connected set of the objects that its domain in
// `rules` allows (the union of its candidate routes), with one pin point where
// it needs a pin and every rule met. A legal `start` routing, when given, is
// the first choice, and one that breaks a rule is z3's first guess. Where the
// first choice costs more met1 than its target, z3 is asked for a choice
// within the target, and then, with met1 held within it, the same is done for
// wire. An unsat first answer returns with `found`
// false, an unsat answer at a target throws Error naming the cost and the
// target, and a call that ends unknown at `rlimit` throws Error. A model of an
// unknown answer is never read.
Selection select_routes(const RuleTable& rules, long long rlimit, CostTargets targets,
                        std::ostream* progress = nullptr, const std::vector<int>* start = nullptr);

}  // namespace tavel::route
