// Placement problem and objective
#include "place/problem.h"

#include <algorithm>
#include <map>
#include <utility>

#include "core/error.h"

namespace tavel {

namespace {

std::string where(const Device& device) {
    if (device.file.empty()) return device.name;
    return device.file + ":" + std::to_string(device.line) + ": " + device.name;
}

bool is_supply(const PlaceProblem& problem, const std::string& net) {
    return std::find(problem.supplies.begin(), problem.supplies.end(), net) !=
           problem.supplies.end();
}

// Boundary rules of one arrangement
struct Rules {
    std::vector<bool> required;
    std::vector<std::pair<int, int>> either;  // one of the two boundaries must be wide
};

const Slot& slot_in(const Column& column, Polarity polarity) {
    return polarity == Polarity::P ? column.p : column.n;
}

// Check that every unit is placed once, under its own gate
void check_arrangement(const PlaceProblem& problem, const std::vector<Column>& columns) {
    const std::string cell = "placement of " + problem.cell + ": ";
    if (problem.units.empty()) throw Error(cell + "no units to place");

    std::vector<int> seen(problem.units.size(), 0);
    std::map<std::string, int> column_count;
    for (std::size_t c = 0; c < columns.size(); ++c) {
        const Column& column = columns[c];
        const std::string at = cell + "column " + std::to_string(c) + ": ";
        if (column.p.unit < 0 && column.n.unit < 0) throw Error(at + "both rows are empty");

        // Match each slot to its row and gate
        for (Polarity polarity : {Polarity::P, Polarity::N}) {
            const Slot& slot = slot_in(column, polarity);
            if (slot.unit < 0) continue;
            if (slot.unit >= static_cast<int>(problem.units.size()))
                throw Error(at + "unit " + std::to_string(slot.unit) + " does not exist");
            const Unit& unit = problem.units[slot.unit];
            if (unit.polarity != polarity)
                throw Error(at + "unit " + std::to_string(slot.unit) + " is in the wrong row");
            if (unit.gate != column.gate)
                throw Error(at + "unit " + std::to_string(slot.unit) + " has gate " +
                            unit.gate + ", column has gate " + column.gate);
            ++seen[slot.unit];
        }
        ++column_count[column.gate];
    }

    // Require every unit exactly once
    for (std::size_t u = 0; u < seen.size(); ++u) {
        if (seen[u] == 0) throw Error(cell + "unit " + std::to_string(u) + " is missing");
        if (seen[u] > 1) throw Error(cell + "unit " + std::to_string(u) + " is placed twice");
    }

    // Require maximal pairing
    std::map<std::string, std::pair<int, int>> rows;
    for (const Unit& unit : problem.units) {
        auto& count = rows[unit.gate];
        (unit.polarity == Polarity::P ? count.first : count.second) += 1;
    }
    for (const auto& [gate, count] : rows) {
        const int needed = std::max(count.first, count.second);
        if (column_count[gate] != needed)
            throw Error(cell + "gate " + gate + " has " + std::to_string(column_count[gate]) +
                        " columns, pairing needs " + std::to_string(needed));
    }
}

Rules boundary_rules(const PlaceProblem& problem, const std::vector<Column>& columns) {
    const int count = static_cast<int>(columns.size());
    Rules rules;
    rules.required.assign(std::max(count - 1, 0), false);

    for (Polarity polarity : {Polarity::P, Polarity::N}) {
        // Mark diffusion breaks between occupied neighbours
        for (int b = 0; b + 1 < count; ++b) {
            const Slot& left = slot_in(columns[b], polarity);
            const Slot& right = slot_in(columns[b + 1], polarity);
            if (left.unit < 0 || right.unit < 0) continue;
            if (right_net(problem.units[left.unit], left.flipped) !=
                left_net(problem.units[right.unit], right.flipped))
                rules.required[b] = true;
        }

        // Collect single empty positions between two units
        for (int c = 1; c + 1 < count; ++c) {
            if (slot_in(columns[c], polarity).unit >= 0) continue;
            if (slot_in(columns[c - 1], polarity).unit < 0) continue;
            if (slot_in(columns[c + 1], polarity).unit < 0) continue;
            rules.either.emplace_back(c - 1, c);
        }
    }
    std::sort(rules.either.begin(), rules.either.end());
    return rules;
}

// Net extents in position units, supplies left out
Objective score(const PlaceProblem& problem, const std::vector<Column>& columns,
                const std::vector<bool>& wide) {
    struct Extent {
        const std::string* net;
        int low, high;
    };
    std::vector<Extent> extents;
    auto touch = [&](const std::string& net, int position) {
        if (is_supply(problem, net)) return;
        for (Extent& extent : extents) {
            if (*extent.net != net) continue;
            extent.low = std::min(extent.low, position);
            extent.high = std::max(extent.high, position);
            return;
        }
        extents.push_back({&net, position, position});
    };

    // Record gate and diffusion terminals
    const int count = static_cast<int>(columns.size());
    for (int c = 0; c < count; ++c) {
        touch(columns[c].gate, 2 * c + 1);
        for (const Slot* slot : {&columns[c].p, &columns[c].n}) {
            if (slot->unit < 0) continue;
            const Unit& unit = problem.units[slot->unit];
            touch(left_net(unit, slot->flipped), 2 * c);
            touch(right_net(unit, slot->flipped), 2 * c + 2);
        }
    }

    Objective objective;
    objective.sites = sites_for_width(
        content_width(wide, narrow_boundaries(problem, columns, wide), break_pitch(problem.pitch)));
    for (const Extent& extent : extents) objective.span += extent.high - extent.low;
    for (int position = 2; position <= 2 * count - 2; position += 2) {
        int crossing = 0;
        for (const Extent& extent : extents)
            if (extent.low < position && position < extent.high) ++crossing;
        objective.density = std::max(objective.density, crossing);
    }
    return objective;
}

}  // namespace

PlaceProblem make_problem(const Subckt& subckt) {
    PlaceProblem problem;
    problem.cell = subckt.name;
    problem.supplies = {"VPWR", "VGND"};
    if (subckt.devices.empty())
        throw Error("placement of " + subckt.name + ": the subckt has no devices");

    for (std::size_t d = 0; d < subckt.devices.size(); ++d) {
        const Device& device = subckt.devices[d];
        if (device.fingers != 1 && device.fingers != 2)
            throw Error(where(device) + ": " + std::to_string(device.fingers) +
                        " fingers, the template draws one or two");

        Unit unit;
        unit.device = static_cast<int>(d);
        unit.polarity = device.polarity;
        unit.gate = device.gate;
        unit.source = device.source;
        unit.drain = device.drain;
        if (device.fingers == 1) {
            unit.width_nm = device.width_nm;
            problem.units.push_back(unit);
            continue;
        }

        // Swap the second finger's terminals so the two drains can share diffusion
        unit.width_nm = device.width_nm / 2;
        problem.units.push_back(unit);
        unit.finger = 1;
        std::swap(unit.source, unit.drain);
        unit.width_nm = device.width_nm - device.width_nm / 2;
        problem.units.push_back(unit);
    }

    // Mark the quiet nets
    std::map<std::string, int> terminals;
    std::map<std::string, bool> gated;
    for (const Unit& unit : problem.units) {
        ++terminals[unit.source];
        ++terminals[unit.drain];
        gated[unit.gate] = true;
    }
    for (const auto& [net, count] : terminals) {
        bool port = std::find(subckt.ports.begin(), subckt.ports.end(), net) != subckt.ports.end();
        if (is_supply(problem, net) || (count == 2 && !gated[net] && !port)) problem.quiet.push_back(net);
    }
    return problem;
}

const std::string& left_net(const Unit& unit, bool flipped) {
    return flipped ? unit.drain : unit.source;
}

const std::string& right_net(const Unit& unit, bool flipped) {
    return flipped ? unit.source : unit.drain;
}

int sites_for_width(int width_nm) {
    if (width_nm <= 0) throw Error("cell width " + std::to_string(width_nm) + " nm is not positive");
    return (width_nm + kSite - 1) / kSite;
}

int content_width(const std::vector<bool>& wide) {
    return content_width(wide, std::vector<bool>(wide.size(), false));
}

int break_pitch(const PitchRules& pitch) { return pitch.break_column ? kPitchBreakColumn : kPitchBreak; }

int content_width(const std::vector<bool>& wide, const std::vector<bool>& narrow, int wide_pitch) {
    if (wide_pitch != kPitchBreakColumn && wide_pitch != kPitchBreak)
        throw Error("break pitch " + std::to_string(wide_pitch) + " nm is neither " +
                    std::to_string(kPitchBreakColumn) + " nor " + std::to_string(kPitchBreak));
    if (narrow.size() != wide.size())
        throw Error(std::to_string(narrow.size()) + " narrow flags for " + std::to_string(wide.size()) +
                    " boundaries");
    int width = 2 * kEndAllowance;
    for (std::size_t b = 0; b < wide.size(); ++b) {
        if (wide[b] && narrow[b]) throw Error("boundary " + std::to_string(b) + " is both wide and narrow");
        width += wide[b] ? wide_pitch : narrow[b] ? kPitchNarrow : kPitchTight;
    }
    return width;
}

bool narrow_short(const Unit& unit) {
    return unit.width_nm <= (unit.polarity == Polarity::N ? kNarrowNfetMost : kNarrowPfetMost);
}

std::vector<bool> narrow_boundaries(const PlaceProblem& problem, const std::vector<Column>& columns,
                                    const std::vector<bool>& wide) {
    auto quiet = [&](const std::string& net) {
        return std::find(problem.quiet.begin(), problem.quiet.end(), net) != problem.quiet.end();
    };
    std::vector<bool> narrow(wide.size(), false);
    for (std::size_t b = 0; b < wide.size() && b + 1 < columns.size(); ++b) {
        if (wide[b]) continue;
        bool fits = true;
        int signal_rows = 0;
        for (Polarity polarity : {Polarity::P, Polarity::N}) {
            const Slot& left = slot_in(columns[b], polarity);
            const Slot& right = slot_in(columns[b + 1], polarity);
            if (left.unit < 0 && right.unit < 0) continue;
            if (left.unit < 0 || right.unit < 0) {
                fits = false;
                continue;
            }
            const std::string& shared = right_net(problem.units[left.unit], left.flipped);
            fits &= shared == left_net(problem.units[right.unit], right.flipped);
            if (!quiet(shared)) ++signal_rows;
            fits &= problem.units[left.unit].width_nm == problem.units[right.unit].width_nm;
        }
        fits &= signal_rows <= (problem.pitch.narrow_signal ? 1 : 0);
        // Two gates of different nets need two contact rows far enough apart
        if (columns[b].gate != columns[b + 1].gate)
            for (const Column* column : {&columns[b], &columns[b + 1]})
                for (const Slot* slot : {&column->p, &column->n})
                    if (slot->unit >= 0) fits &= narrow_short(problem.units[slot->unit]);
        narrow[b] = fits;
    }
    return narrow;
}

Objective evaluate(const PlaceProblem& problem, const std::vector<Column>& columns,
                   std::vector<bool>& wide) {
    check_arrangement(problem, columns);
    Rules rules = boundary_rules(problem, columns);

    // Take the right-hand boundary of each unmet pair, which is optimal on a path
    wide = rules.required;
    for (const auto& [left, right] : rules.either)
        if (!wide[left] && !wide[right]) wide[right] = true;

    return score(problem, columns, wide);
}

Objective objective_for(const PlaceProblem& problem, const std::vector<Column>& columns,
                        const std::vector<bool>& wide) {
    check_arrangement(problem, columns);
    Rules rules = boundary_rules(problem, columns);
    const std::string cell = "placement of " + problem.cell + ": ";

    if (wide.size() != rules.required.size())
        throw Error(cell + std::to_string(wide.size()) + " boundary flags for " +
                    std::to_string(rules.required.size()) + " boundaries");
    for (std::size_t b = 0; b < wide.size(); ++b)
        if (rules.required[b] && !wide[b])
            throw Error(cell + "boundary " + std::to_string(b) + " must be wide");
    for (const auto& [left, right] : rules.either)
        if (!wide[left] && !wide[right])
            throw Error(cell + "boundary " + std::to_string(left) + " or " +
                        std::to_string(right) + " must be wide");

    return score(problem, columns, wide);
}

}  // namespace tavel
