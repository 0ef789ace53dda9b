// Placement problem and objective
#pragma once

#include <string>
#include <tuple>
#include <vector>

#include "netlist/netlist.h"

namespace tavel {

// One drawn finger. Unflipped, its source is on the left and its drain on the right.
struct Unit {
    int device = -1;
    int finger = 0;
    Polarity polarity = Polarity::N;
    std::string gate, source, drain;
    int width_nm = 0;  // width of this finger
};

// Pitch choices of a cell's one attempt, from its toml
struct PitchRules {
    // A diffusion break keeps a free li1 column between its two contacts
    // (kPitchBreakColumn) instead of leaving them difftap.3 apart (kPitchBreak)
    bool break_column = true;
    // The narrow pitch may also hold one row's shared signal net, whose contact
    // sits 45 nm from both gates' poly contacts, so that the router must leave
    // it at a row clear of theirs; the other row is empty or shares a quiet net
    bool narrow_signal = false;
};

struct PlaceProblem {
    std::string cell;
    PitchRules pitch;
    std::vector<Unit> units;
    std::vector<std::string> supplies;  // nets on the rails, left out of density and span
    // Nets whose shared contact needs no li1 column into the channel: the supplies
    // and stack nodes (two diffusion terminals, no gate, no port)
    std::vector<std::string> quiet;
};

struct Slot {
    int unit = -1;       // -1: this row is empty in the column
    bool flipped = false;
};

struct Column {
    std::string gate;
    Slot p, n;
};

// Lexicographic: fewest sites, then least channel density, then least total span.
struct Objective {
    int sites = 0;
    int density = 0;
    int span = 0;
    auto key() const { return std::tie(sites, density, span); }
    bool operator<(const Objective& o) const { return key() < o.key(); }
    bool operator==(const Objective& o) const { return key() == o.key(); }
};

struct Placement {
    std::vector<Column> columns;
    std::vector<bool> wide;    // boundary i lies between column i and i + 1
    std::vector<bool> narrow;  // shared boundaries of quiet nets, or of empty rows
    Objective objective;
    double deterministic_time = 0.0;  // used by CP-SAT (0 for brute force)
    std::string method;
};

struct PlaceLimits {
    double max_deterministic_time = 30.0;
    int seed = 1;
};

// Column pitch and end allowance of the template, in nm
inline constexpr int kPitchTight = 680;   // room for an li1 column at every contact beside poly contacts (li.3, li.5, licon.8)
inline constexpr int kPitchNarrow = 430;  // contact halfway between equal-width gates (licon.11), no li1 column
inline constexpr int kPitchBreakColumn = 1460;  // diffusion break: two contacts as far from their gates as on a tight pitch, with a free li1 column between
inline constexpr int kPitchBreak = 1240;        // the same two contacts with only difftap.3 between their diffusions
int break_pitch(const PitchRules& pitch);
// Widest units whose gates, at the narrow pitch, can both be contacted on
// rows 0.47 um apart (poly.2 between the pads): 0.945 um above the nfet
// (licon.14) and 1.415 um below the pfet (licon.9)
inline constexpr int kNarrowNfetMost = 435;
inline constexpr int kNarrowPfetMost = 750;
bool narrow_short(const Unit& unit);  // within both widths above
inline constexpr int kEndAllowance = 620; // cell edge to the first gate: contact, diffusion end and half of difftap.3
inline constexpr int kSite = 460;
inline constexpr int kContactOffset = kPitchTight / 2;  // gate centre to its contact

// Split devices into units (two-finger devices give two units that share the drain net).
PlaceProblem make_problem(const Subckt& subckt);

// Left and right diffusion nets of a unit in its slot.
const std::string& left_net(const Unit& unit, bool flipped);
const std::string& right_net(const Unit& unit, bool flipped);

// Objective of a column order with flips, choosing the fewest wide boundaries the
// rules need. Fills `wide` with that choice. Throws Error if the columns are not a
// legal arrangement of every unit (a unit twice or missing, gate mismatch, a gate
// net with fewer columns than max(p, n) units would need).
Objective evaluate(const PlaceProblem& problem, const std::vector<Column>& columns,
                   std::vector<bool>& wide);

// Objective for given wide flags (which must include every required one).
Objective objective_for(const PlaceProblem& problem, const std::vector<Column>& columns,
                        const std::vector<bool>& wide);

// Boundaries that take the narrow pitch: not wide, and in each row either both
// slots empty or both holding units that share a quiet net; with narrow_signal,
// one row may share a signal net instead
std::vector<bool> narrow_boundaries(const PlaceProblem& problem, const std::vector<Column>& columns,
                                    const std::vector<bool>& wide);

int sites_for_width(int width_nm);
// 2 * kEndAllowance + pitches; a wide boundary takes the break pitch given
int content_width(const std::vector<bool>& wide);  // none narrow, breaks with a free column
int content_width(const std::vector<bool>& wide, const std::vector<bool>& narrow,
                  int wide_pitch = kPitchBreakColumn);

Placement place_cpsat(const PlaceProblem& problem, const PlaceLimits& limits);

// Units of each named device group; every device must be in exactly one.
std::vector<std::vector<int>> group_units(const PlaceProblem& problem, const Subckt& subckt,
                                          const std::vector<std::vector<std::string>>& groups);

// Place each group with CP-SAT (each must end OPTIMAL), then join the groups in
// the order and facing with the least objective. Up to 4 groups.
Placement place_grouped(const PlaceProblem& problem, const std::vector<std::vector<int>>& groups,
                        const PlaceLimits& limits);
Placement place_brute(const PlaceProblem& problem);  // Error past 8 units

}  // namespace tavel
