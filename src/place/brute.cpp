// Brute-force placer
#include <algorithm>
#include <functional>
#include <string>
#include <vector>

#include "core/error.h"
#include "place/problem.h"

namespace tavel {

namespace {

constexpr int kMaxBruteUnits = 8;

// Units of one gate net, padded with -1 to the gate's column count
struct GateRows {
    std::string gate;
    std::vector<int> p, n;
};

}  // namespace

Placement place_brute(const PlaceProblem& problem) {
    const int unit_count = static_cast<int>(problem.units.size());
    if (unit_count > kMaxBruteUnits)
        throw Error("placement of " + problem.cell + ": brute force takes at most " +
                    std::to_string(kMaxBruteUnits) + " units, the cell has " +
                    std::to_string(unit_count));
    if (unit_count == 0) throw Error("placement of " + problem.cell + ": no units to place");

    // Group units by gate net in order of appearance
    std::vector<GateRows> gates;
    for (int u = 0; u < unit_count; ++u) {
        const Unit& unit = problem.units[u];
        auto found = std::find_if(gates.begin(), gates.end(),
                                  [&](const GateRows& rows) { return rows.gate == unit.gate; });
        if (found == gates.end()) {
            gates.push_back({unit.gate, {}, {}});
            found = gates.end() - 1;
        }
        (unit.polarity == Polarity::P ? found->p : found->n).push_back(u);
    }
    std::vector<int> sequence;
    for (std::size_t g = 0; g < gates.size(); ++g) {
        const std::size_t columns = std::max(gates[g].p.size(), gates[g].n.size());
        gates[g].p.resize(columns, -1);
        gates[g].n.resize(columns, -1);
        std::sort(gates[g].p.begin(), gates[g].p.end());
        std::sort(gates[g].n.begin(), gates[g].n.end());
        sequence.insert(sequence.end(), columns, static_cast<int>(g));
    }
    const int column_count = static_cast<int>(sequence.size());

    Placement best;
    best.method = "brute force";
    bool found_any = false;
    std::vector<Column> columns(column_count);
    std::vector<bool> wide;

    // Score every flip of one arrangement
    auto try_flips = [&]() {
        for (unsigned mask = 0; mask < (1u << unit_count); ++mask) {
            for (Column& column : columns) {
                column.p.flipped = column.p.unit >= 0 && ((mask >> column.p.unit) & 1u);
                column.n.flipped = column.n.unit >= 0 && ((mask >> column.n.unit) & 1u);
            }
            const Objective objective = evaluate(problem, columns, wide);
            if (!found_any || objective < best.objective) {
                found_any = true;
                best.columns = columns;
                best.wide = wide;
                best.narrow = narrow_boundaries(problem, columns, wide);
                best.objective = objective;
            }
        }
    };

    // Deal each gate's units over its columns, every distinct arrangement once
    std::function<void(std::size_t)> deal = [&](std::size_t g) {
        if (g == gates.size()) {
            try_flips();
            return;
        }
        GateRows& rows = gates[g];
        std::sort(rows.p.begin(), rows.p.end());
        do {
            std::sort(rows.n.begin(), rows.n.end());
            do {
                int k = 0;
                for (int c = 0; c < column_count; ++c) {
                    if (sequence[c] != static_cast<int>(g)) continue;
                    columns[c].gate = rows.gate;
                    columns[c].p.unit = rows.p[k];
                    columns[c].n.unit = rows.n[k];
                    ++k;
                }
                deal(g + 1);
            } while (std::next_permutation(rows.n.begin(), rows.n.end()));
        } while (std::next_permutation(rows.p.begin(), rows.p.end()));
    };

    // Walk every distinct order of gate columns
    do {
        deal(0);
    } while (std::next_permutation(sequence.begin(), sequence.end()));

    return best;
}

}  // namespace tavel
