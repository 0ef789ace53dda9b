// Placement by device groups
#include <algorithm>
#include <map>
#include <numeric>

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
            if (found && !(objective < best.objective)) continue;
            found = true;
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
