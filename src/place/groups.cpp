// Placement by device groups
#include <algorithm>
#include <map>
#include <numeric>
#include <tuple>

#include "core/error.h"
#include "place/problem.h"

namespace tavel {

namespace {

// Turn a row of columns end for end
std::vector<Column> mirrored(const std::vector<Column>& columns) {
    std::vector<Column> result(columns.rbegin(), columns.rend());
    for (Column& column : result) {
        if (column.p.unit >= 0) column.p.flipped = !column.p.flipped;
        if (column.n.unit >= 0) column.n.flipped = !column.n.flipped;
    }
    return result;
}

// Count the nets that pass over a column too wide for the narrow pitch
// (narrow_short). Such a column leaves few li1 channel rows through it, so a
// join that puts it at a cell end is taken before a denser one.
int wide_crossings(const PlaceProblem& problem, const std::vector<Column>& columns) {
    std::map<std::string, std::pair<int, int>> extent;
    auto reach = [&](const std::string& net, int c) {
        if (std::find(problem.supplies.begin(), problem.supplies.end(), net) != problem.supplies.end()) return;
        auto& span = extent.try_emplace(net, c, c).first->second;
        span.first = std::min(span.first, c);
        span.second = std::max(span.second, c);
    };
    for (int c = 0; c < (int)columns.size(); ++c)
        for (const Slot* slot : {&columns[c].n, &columns[c].p}) {
            if (slot->unit < 0) continue;
            const Unit& unit = problem.units[slot->unit];
            reach(unit.gate, c);
            reach(unit.source, c);
            reach(unit.drain, c);
        }

    int count = 0;
    for (int c = 0; c < (int)columns.size(); ++c) {
        bool wide = false;
        for (const Slot* slot : {&columns[c].n, &columns[c].p}) {
            if (slot->unit < 0) continue;
            wide |= !narrow_short(problem.units[slot->unit]);
        }
        if (!wide) continue;
        for (const auto& [net, span] : extent) count += span.first < c && span.second > c;
    }
    return count;
}

}  // namespace

std::vector<std::vector<int>> group_units(const PlaceProblem& problem, const Subckt& subckt,
                                          const std::vector<std::vector<std::string>>& groups) {
    const std::string cell = "placement groups of " + problem.cell + ": ";
    std::map<std::string, int> device_index;
    for (std::size_t d = 0; d < subckt.devices.size(); ++d) device_index[subckt.devices[d].name] = (int)d;

    // Give every device exactly one group
    std::vector<int> group_of(subckt.devices.size(), -1);
    for (std::size_t g = 0; g < groups.size(); ++g)
        for (const std::string& name : groups[g]) {
            auto found = device_index.find(name);
            if (found == device_index.end()) throw Error(cell + "no device " + name);
            if (group_of[found->second] >= 0) throw Error(cell + name + " is in two groups");
            group_of[found->second] = (int)g;
        }
    for (std::size_t d = 0; d < group_of.size(); ++d)
        if (group_of[d] < 0) throw Error(cell + subckt.devices[d].name + " is in no group");

    std::vector<std::vector<int>> units(groups.size());
    for (std::size_t u = 0; u < problem.units.size(); ++u)
        units[group_of[problem.units[u].device]].push_back((int)u);
    return units;
}

Placement place_grouped(const PlaceProblem& problem, const std::vector<std::vector<int>>& groups,
                        const PlaceLimits& limits) {
    const std::string cell = "placement of " + problem.cell + ": ";
    if (groups.empty()) throw Error(cell + "no groups");
    if (groups.size() > 4) throw Error(cell + std::to_string(groups.size()) + " groups, at most 4 are joined");

    // Place each group on its own
    std::vector<std::vector<Column>> parts;
    double deterministic_time = 0.0;
    for (std::size_t g = 0; g < groups.size(); ++g) {
        if (groups[g].empty()) throw Error(cell + "group " + std::to_string(g) + " has no units");
        PlaceProblem part;
        part.cell = problem.cell + " group " + std::to_string(g);
        part.supplies = problem.supplies;
        part.quiet = problem.quiet;
        part.pitch = problem.pitch;
        for (int u : groups[g]) part.units.push_back(problem.units[u]);
        Placement placed = place_cpsat(part, limits);
        deterministic_time += placed.deterministic_time;
        for (Column& column : placed.columns) {
            if (column.p.unit >= 0) column.p.unit = groups[g][column.p.unit];
            if (column.n.unit >= 0) column.n.unit = groups[g][column.n.unit];
        }
        parts.push_back(placed.columns);
    }

    // Join them in every order and facing, keeping the first of the least
    std::vector<int> order(groups.size());
    std::iota(order.begin(), order.end(), 0);
    Placement best;
    int best_crossings = 0;
    bool found = false;
    do {
        for (unsigned mask = 0; mask < (1u << groups.size()); ++mask) {
            std::vector<Column> columns;
            for (std::size_t k = 0; k < order.size(); ++k) {
                const std::vector<Column>& part = parts[order[k]];
                std::vector<Column> turned = (mask >> k) & 1u ? mirrored(part) : part;
                columns.insert(columns.end(), turned.begin(), turned.end());
            }
            std::vector<bool> wide;
            Objective objective = evaluate(problem, columns, wide);
            int crossings = wide_crossings(problem, columns);
            auto key = std::make_tuple(objective.sites, crossings, objective.density, objective.span);
            auto best_key = std::make_tuple(best.objective.sites, best_crossings, best.objective.density,
                                            best.objective.span);
            if (found && !(key < best_key)) continue;
            found = true;
            best_crossings = crossings;
            best.columns = columns;
            best.wide = wide;
            best.objective = objective;
        }
    } while (std::next_permutation(order.begin(), order.end()));

    best.narrow = narrow_boundaries(problem, best.columns, best.wide);
    best.deterministic_time = deterministic_time;
    best.method = "cp-sat by group";
    return best;
}

}  // namespace tavel
