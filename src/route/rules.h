// Pairwise rule table of a routing problem
#pragma once

#include <string>
#include <vector>

#include "route/router.h"

namespace tavel::route {

struct Gap {
    Layer layer;
    Rect rect;
};

// Two objects close enough to interact
struct Contact {
    int first = 0, second = 0;
    bool adjacent = false;   // shapes touch on a conducting layer
    bool exclusive = false;  // never both used
    bool same_net = false;   // both used only with one net
    std::vector<Gap> gaps;   // each must be covered when both hold one net
    std::vector<std::vector<int>> bridges;  // per gap, the objects covering it
};

// One net's route: its objects that are not fixed, sorted
struct Candidate {
    int net = -1;
    std::vector<int> objects;
    int met1_cost = 0;
    int wire_cost = 0;
};

class RuleTable {
public:
    // Checks the problem and refuses a garbled one with an Error
    explicit RuleTable(const Problem& problem);

    const Problem& problem() const { return problem_; }
    bool fixed(int object) const { return problem_.objects[object].fixed_net >= 0; }
    bool allows(int object, int net) const;
    const std::vector<int>& fixed_objects(int net) const { return fixed_of_[net]; }
    const std::vector<int>& neighbours(int object) const { return neighbours_[object]; }
    const std::vector<int>& contacts_of(int object) const { return contacts_of_[object]; }
    const Contact& contact(int index) const { return contacts_[index]; }
    const std::vector<Contact>& contacts() const { return contacts_; }
    const std::vector<int>& domain(int object) const { return domain_[object]; }
    int other(const Contact& contact, int object) const {
        return contact.first == object ? contact.second : contact.first;
    }
    const std::vector<int>& pin_sites(int net) const { return pins_of_[net]; }

    // For a plain via (li1, mcon and met1 only), the objects that touch its li1
    // and those that touch its met1, pin points left out; empty for any other
    // object
    const std::vector<std::vector<int>>& landings(int object) const { return landings_[object]; }

    // The pin points that a route of a pinned net can carry: on its li1, and
    // clear of every rule against the route and the net's fixed objects
    std::vector<int> fitting_pins(const Candidate& candidate) const;

    // The rule check of one route on its own, with every fixed object present.
    // An empty answer means that it passes.
    std::string check(const Candidate& candidate) const;

    // The rule check of a whole routing
    std::string check(const std::vector<int>& net_of) const;

    // A fault message headed by the cell
    std::string headed(const std::string& message) const;
    [[noreturn]] void refuse(const std::string& message) const;

private:
    void validate() const;
    void collect_contacts();
    void find_bridges();
    void prune_domains();
    void find_landings();

    const Problem& problem_;
    std::vector<Contact> contacts_;
    std::vector<std::vector<int>> contacts_of_;  // per object, indices into contacts_
    std::vector<std::vector<int>> domain_;       // nets each object may hold, sorted
    std::vector<std::vector<int>> neighbours_;   // objects touching on a conducting layer
    std::vector<std::vector<int>> fixed_of_;     // per net
    std::vector<std::vector<int>> pins_of_;      // per net, the pin points it may use
    std::vector<std::vector<std::vector<int>>> landings_;
};

}  // namespace tavel::route
