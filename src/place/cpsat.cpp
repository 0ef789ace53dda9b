// CP-SAT placer
#include <algorithm>
#include <array>
#include <cstdint>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "core/error.h"
#include "ortools/sat/cp_model.h"
#include "ortools/sat/cp_model.pb.h"
#include "ortools/sat/cp_model_solver.h"
#include "ortools/sat/sat_parameters.pb.h"
#include "place/problem.h"

namespace tavel {

namespace sat = operations_research::sat;

namespace {

constexpr int kRows = 2;  // 0: p row, 1: n row

int row_of(const Unit& unit) { return unit.polarity == Polarity::P ? 0 : 1; }

std::string format_number(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

}  // namespace

Placement place_cpsat(const PlaceProblem& problem, const PlaceLimits& limits) {
    const std::string cell = "placement of " + problem.cell + ": ";
    const int unit_count = static_cast<int>(problem.units.size());
    if (unit_count == 0) throw Error(cell + "no units to place");

    // Count columns per gate net
    std::vector<std::string> gates;
    std::map<std::string, int> gate_index;
    std::vector<int> p_count, n_count;
    for (const Unit& unit : problem.units) {
        auto [it, inserted] = gate_index.emplace(unit.gate, static_cast<int>(gates.size()));
        if (inserted) {
            gates.push_back(unit.gate);
            p_count.push_back(0);
            n_count.push_back(0);
        }
        (unit.polarity == Polarity::P ? p_count : n_count)[it->second] += 1;
    }
    const int gate_count = static_cast<int>(gates.size());
    int column_count = 0;
    for (int g = 0; g < gate_count; ++g) column_count += std::max(p_count[g], n_count[g]);
    const int boundary_count = column_count - 1;
    const int last_position = 2 * column_count;

    // Index signal nets, supplies left out
    std::vector<std::string> nets;
    std::map<std::string, int> net_index;
    auto add_net = [&](const std::string& net) {
        if (std::find(problem.supplies.begin(), problem.supplies.end(), net) !=
            problem.supplies.end())
            return;
        if (net_index.emplace(net, static_cast<int>(nets.size())).second) nets.push_back(net);
    };
    for (const Unit& unit : problem.units) {
        add_net(unit.gate);
        add_net(unit.source);
        add_net(unit.drain);
    }
    const int net_count = static_cast<int>(nets.size());

    sat::CpModelBuilder model;

    // Place each unit in one column, plain (0) or flipped (1)
    std::vector<std::vector<std::array<sat::BoolVar, 2>>> at(
        unit_count, std::vector<std::array<sat::BoolVar, 2>>(column_count));
    for (int u = 0; u < unit_count; ++u) {
        std::vector<sat::BoolVar> choices;
        for (int i = 0; i < column_count; ++i)
            for (int o = 0; o < 2; ++o) {
                at[u][i][o] = model.NewBoolVar();
                choices.push_back(at[u][i][o]);
            }
        model.AddExactlyOne(choices);
    }
    auto in_column = [&](int u, int i) { return sat::LinearExpr(at[u][i][0]) + at[u][i][1]; };

    // Give each column one gate net, with as many columns as the larger row needs
    std::vector<std::vector<sat::BoolVar>> gate_at(gate_count,
                                                   std::vector<sat::BoolVar>(column_count));
    for (int g = 0; g < gate_count; ++g)
        for (int i = 0; i < column_count; ++i) gate_at[g][i] = model.NewBoolVar();
    for (int i = 0; i < column_count; ++i) {
        std::vector<sat::BoolVar> choices;
        for (int g = 0; g < gate_count; ++g) choices.push_back(gate_at[g][i]);
        model.AddExactlyOne(choices);
    }
    for (int g = 0; g < gate_count; ++g)
        model.AddEquality(sat::LinearExpr::Sum(gate_at[g]), std::max(p_count[g], n_count[g]));

    // Hold at most one unit per row and column, under the column's gate
    std::vector<std::vector<sat::LinearExpr>> occupied(kRows,
                                                       std::vector<sat::LinearExpr>(column_count));
    for (int i = 0; i < column_count; ++i) {
        for (int r = 0; r < kRows; ++r) {
            for (int g = 0; g < gate_count; ++g) {
                sat::LinearExpr here;
                for (int u = 0; u < unit_count; ++u)
                    if (row_of(problem.units[u]) == r && gate_index[problem.units[u].gate] == g)
                        here += in_column(u, i);
                model.AddLessOrEqual(here, gate_at[g][i]);
                occupied[r][i] += here;
            }
            model.AddLessOrEqual(occupied[r][i], 1);
        }
    }

    // Collect the diffusion nets at the edges of each slot
    auto edge_net = [&](int r, int i, int net, bool right) {
        sat::LinearExpr expr;
        for (int u = 0; u < unit_count; ++u) {
            const Unit& unit = problem.units[u];
            if (row_of(unit) != r) continue;
            for (int o = 0; o < 2; ++o) {
                const std::string& name =
                    right ? right_net(unit, o == 1) : left_net(unit, o == 1);
                if (name == nets[net]) expr += at[u][i][o];
            }
        }
        return expr;
    };
    std::vector<std::vector<bool>> row_nets(kRows, std::vector<bool>(net_count, false));
    for (const Unit& unit : problem.units)
        for (const std::string* name : {&unit.source, &unit.drain}) {
            auto it = net_index.find(*name);
            if (it != net_index.end()) row_nets[row_of(unit)][it->second] = true;
        }

    // Widen a boundary at a diffusion break
    std::vector<std::vector<std::string>> shareable(kRows);
    for (const Unit& unit : problem.units)
        for (const std::string* name : {&unit.source, &unit.drain}) {
            std::vector<std::string>& row = shareable[row_of(unit)];
            if (std::find(row.begin(), row.end(), *name) == row.end()) row.push_back(*name);
        }
    std::vector<sat::BoolVar> wide(std::max(boundary_count, 0)), narrow(std::max(boundary_count, 0));
    for (int b = 0; b < boundary_count; ++b) wide[b] = model.NewBoolVar();
    for (int b = 0; b < boundary_count; ++b) narrow[b] = model.NewBoolVar();
    auto quiet = [&](const std::string& name) {
        return std::find(problem.quiet.begin(), problem.quiet.end(), name) != problem.quiet.end();
    };
    std::vector<sat::LinearExpr> signal_rows(std::max(boundary_count, 0));
    for (int b = 0; b < boundary_count; ++b) {
        model.AddLessOrEqual(sat::LinearExpr(wide[b]) + narrow[b], 1);
        for (int r = 0; r < kRows; ++r) {
            sat::LinearExpr matched, matched_quiet;
            for (const std::string& name : shareable[r]) {
                sat::LinearExpr left_side, right_side;
                for (int u = 0; u < unit_count; ++u) {
                    const Unit& unit = problem.units[u];
                    if (row_of(unit) != r) continue;
                    for (int o = 0; o < 2; ++o) {
                        if (right_net(unit, o == 1) == name) left_side += at[u][b][o];
                        if (left_net(unit, o == 1) == name) right_side += at[u][b + 1][o];
                    }
                }
                sat::BoolVar match = model.NewBoolVar();
                model.AddLessOrEqual(match, left_side);
                model.AddLessOrEqual(match, right_side);
                matched += match;
                if (quiet(name)) matched_quiet += match;
            }
            model.AddGreaterOrEqual(sat::LinearExpr(wide[b]) + matched,
                                    occupied[r][b] + occupied[r][b + 1] - 1);

            // Narrow only over two empty slots or a shared net. At most one match of a
            // row is set, and under narrow it is the net the two slots share.
            model.AddLessOrEqual(narrow[b], matched + 1 - occupied[r][b]);
            model.AddLessOrEqual(narrow[b], matched + 1 - occupied[r][b + 1]);
            signal_rows[b] += matched - matched_quiet;

            // Narrow only between equal widths, so that a taller diffusion gets poly.7 past its gate
            sat::LinearExpr left_width, right_width;
            for (int u = 0; u < unit_count; ++u) {
                if (row_of(problem.units[u]) != r) continue;
                left_width += problem.units[u].width_nm * in_column(u, b);
                right_width += problem.units[u].width_nm * in_column(u, b + 1);
            }
            model.AddEquality(left_width, right_width).OnlyEnforceIf(narrow[b]);
        }
    }

    // Narrow over a shared signal net in at most one row, and only where the toml allows it
    const int signal_most = problem.pitch.narrow_signal ? 1 : 0;
    for (int b = 0; b < boundary_count; ++b)
        model.AddLessOrEqual(signal_rows[b], signal_most + 2 * (1 - sat::LinearExpr(narrow[b])));

    // Narrow between different gates only where both can be contacted
    for (int b = 0; b < boundary_count; ++b) {
        sat::LinearExpr same_gate;
        for (int g = 0; g < gate_count; ++g) {
            sat::BoolVar both = model.NewBoolVar();
            model.AddImplication(both, gate_at[g][b]);
            model.AddImplication(both, gate_at[g][b + 1]);
            same_gate += both;
        }
        for (int u = 0; u < unit_count; ++u) {
            if (narrow_short(problem.units[u])) continue;
            model.AddLessOrEqual(sat::LinearExpr(narrow[b]) + in_column(u, b), same_gate + 1);
            model.AddLessOrEqual(sat::LinearExpr(narrow[b]) + in_column(u, b + 1), same_gate + 1);
        }
    }

    // Widen one side of a single empty slot between two units
    for (int c = 1; c + 1 < column_count; ++c)
        for (int r = 0; r < kRows; ++r)
            model.AddGreaterOrEqual(sat::LinearExpr(wide[c - 1]) + wide[c],
                                    occupied[r][c - 1] + occupied[r][c + 1] - occupied[r][c] - 1);

    // Cover the content width with whole sites
    const int tight_width = 2 * kEndAllowance + kPitchTight * boundary_count;
    const int narrow_width = 2 * kEndAllowance + kPitchNarrow * boundary_count;
    const int wide_pitch = break_pitch(problem.pitch);
    const int wide_width = 2 * kEndAllowance + wide_pitch * boundary_count;
    const int least_sites = sites_for_width(narrow_width);
    const int most_sites = sites_for_width(wide_width);
    sat::IntVar sites = model.NewIntVar({least_sites, most_sites});
    model.AddGreaterOrEqual(kSite * sites, tight_width +
                                               (wide_pitch - kPitchTight) * sat::LinearExpr::Sum(wide) -
                                               (kPitchTight - kPitchNarrow) * sat::LinearExpr::Sum(narrow));

    // Declare density ahead of the position variables. Variable order steers the search,
    // and this order halved the work on tavel_ama1_1.
    sat::IntVar density = model.NewIntVar({0, net_count});

    // Mark every position each net reaches
    const sat::BoolVar never = model.FalseVar();
    std::vector<std::vector<sat::BoolVar>> present(net_count,
                                                   std::vector<sat::BoolVar>(last_position + 1));
    for (int k = 0; k < net_count; ++k) {
        const auto gate = gate_index.find(nets[k]);
        for (int position = 0; position <= last_position; ++position) {
            const int i = position / 2;
            if (position % 2 == 1) {
                present[k][position] = gate != gate_index.end() ? gate_at[gate->second][i] : never;
                continue;
            }
            std::vector<sat::LinearExpr> terms;
            for (int r = 0; r < kRows; ++r) {
                if (!row_nets[r][k]) continue;
                if (i > 0) terms.push_back(edge_net(r, i - 1, k, true));
                if (i < column_count) terms.push_back(edge_net(r, i, k, false));
            }
            if (terms.empty()) {
                present[k][position] = never;
                continue;
            }
            present[k][position] = model.NewBoolVar();
            sat::LinearExpr any;
            for (const sat::LinearExpr& term : terms) {
                model.AddLessOrEqual(term, present[k][position]);
                any += term;
            }
            model.AddLessOrEqual(present[k][position], any);
        }
    }

    // Track whether a net reaches each position from the left and from the right
    auto define_or = [&](sat::BoolVar result, sat::BoolVar a, sat::BoolVar b) {
        model.AddImplication(a, result);
        model.AddImplication(b, result);
        model.AddBoolOr({a, b, result.Not()});
    };
    auto define_and = [&](sat::BoolVar a, sat::BoolVar b) {
        sat::BoolVar result = model.NewBoolVar();
        model.AddImplication(result, a);
        model.AddImplication(result, b);
        model.AddBoolOr({a.Not(), b.Not(), result});
        return result;
    };
    std::vector<std::vector<sat::BoolVar>> reach_left(net_count), reach_right(net_count);
    for (int k = 0; k < net_count; ++k) {
        reach_left[k].resize(last_position + 1);
        reach_right[k].resize(last_position + 1);
        reach_left[k][0] = present[k][0];
        for (int position = 1; position <= last_position; ++position) {
            reach_left[k][position] = model.NewBoolVar();
            define_or(reach_left[k][position], reach_left[k][position - 1], present[k][position]);
        }
        reach_right[k][last_position] = present[k][last_position];
        for (int position = last_position - 1; position >= 0; --position) {
            reach_right[k][position] = model.NewBoolVar();
            define_or(reach_right[k][position], reach_right[k][position + 1], present[k][position]);
        }
    }

    // Count the unit steps each net covers
    sat::LinearExpr total_span;
    for (int k = 0; k < net_count; ++k)
        for (int position = 0; position < last_position; ++position)
            total_span += define_and(reach_left[k][position], reach_right[k][position + 1]);

    // Count the nets crossing each inner boundary
    for (int position = 2; position <= last_position - 2; position += 2) {
        sat::LinearExpr crossing;
        for (int k = 0; k < net_count; ++k)
            crossing += define_and(reach_left[k][position - 1], reach_right[k][position + 1]);
        model.AddGreaterOrEqual(density, crossing);
    }

    sat::IntVar span = model.NewIntVar({0, static_cast<int64_t>(net_count) * last_position});
    model.AddEquality(span, total_span);

    // Exclude mirrors. The reversed order with every unit flipped has the same
    // objective, and two units of different gate nets never share a column, so
    // holding the first unit left of the first unit of another gate net keeps
    // exactly one placement of each mirrored pair.
    int other = -1;
    for (int u = 1; u < unit_count && other < 0; ++u)
        if (problem.units[u].gate != problem.units[0].gate) other = u;
    if (other >= 0) {
        sat::LinearExpr first_column, other_column;
        for (int i = 0; i < column_count; ++i) {
            first_column += i * in_column(0, i);
            other_column += i * in_column(other, i);
        }
        model.AddLessOrEqual(first_column, other_column);
    }

    // Weigh sites over density over span so the sum keeps the lexicographic order.
    // Solving the three levels in turn, each fixed at its optimum and the next call
    // hinted with the last solution, took more work on tavel_ama1_1 (design review
    // R112), so one weighted objective is kept.
    const int64_t span_weight = 1;
    const int64_t density_weight = static_cast<int64_t>(net_count) * last_position + 1;
    const int64_t sites_weight = density_weight * (net_count + 1);
    model.Minimize(sites_weight * sat::LinearExpr(sites) + density_weight * density + span_weight * span);

    // Solve on one worker with a work limit and core-based search. Without the LP
    // relaxation, tavel_ama1_1's proof took 14.4 units and 16.6 s on one core in
    // place of 16.1 units and 55.9 s. Dropping core-based search as well halved the
    // units again, but then a repeated solve reported a deterministic time that
    // differed in its last bits under load (design review R123).
    sat::SatParameters parameters;
    parameters.set_num_workers(1);
    parameters.set_random_seed(limits.seed);
    parameters.set_max_deterministic_time(limits.max_deterministic_time);
    parameters.set_linearization_level(0);
    parameters.set_optimize_with_core(true);
    const sat::CpSolverResponse response = sat::SolveWithParameters(model.Build(), parameters);
    if (response.status() != sat::CpSolverStatus::OPTIMAL)
        throw Error(cell + "CP-SAT ended " + sat::CpSolverStatus_Name(response.status()) +
                    " within the deterministic-time limit of " +
                    format_number(limits.max_deterministic_time));

    // Read the columns back
    Placement placement;
    placement.method = "cp-sat";
    placement.deterministic_time = response.deterministic_time();
    placement.columns.resize(column_count);
    for (int i = 0; i < column_count; ++i) {
        Column& column = placement.columns[i];
        for (int g = 0; g < gate_count; ++g)
            if (sat::SolutionBooleanValue(response, gate_at[g][i])) column.gate = gates[g];
        for (int u = 0; u < unit_count; ++u)
            for (int o = 0; o < 2; ++o) {
                if (!sat::SolutionBooleanValue(response, at[u][i][o])) continue;
                Slot& slot = problem.units[u].polarity == Polarity::P ? column.p : column.n;
                slot.unit = u;
                slot.flipped = o == 1;
            }
    }

    // Score with the fewest wide boundaries and hold it to the solver's own figure
    placement.objective = evaluate(problem, placement.columns, placement.wide);
    placement.narrow = narrow_boundaries(problem, placement.columns, placement.wide);
    const Objective& found = placement.objective;
    const int64_t expected = sites_weight * found.sites + density_weight * found.density +
                             span_weight * found.span;
    if (static_cast<int64_t>(response.objective_value()) != expected)
        throw Error(cell + "CP-SAT objective " + format_number(response.objective_value()) +
                    " disagrees with the evaluated placement (" + std::to_string(found.sites) +
                    " sites, density " + std::to_string(found.density) + ", span " +
                    std::to_string(found.span) + ")");
    return placement;
}

}  // namespace tavel
