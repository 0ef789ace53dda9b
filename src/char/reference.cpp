// Comparison of a characterisation with a reference run
#include "char/reference.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <tuple>

#include "core/error.h"

namespace tavel::lib {

namespace {

using SourceKey = std::tuple<std::string, std::string, std::string, std::string, std::string, int, int>;

std::map<SourceKey, int> index_sources(const std::vector<EntrySource>& sources) {
    std::map<SourceKey, int> states;
    for (const EntrySource& source : sources)
        states[{source.cell, source.output, source.input, source.sense, source.table, source.slew, source.load}] =
            source.state;
    return states;
}

std::string state_text(const std::map<SourceKey, int>& states, const SourceKey& key) {
    auto found = states.find(key);
    return found == states.end() ? "?" : std::to_string(found->second);
}

class Tally {
public:
    explicit Tally(const char* kind) { result_.kind = kind; }

    void add(double reference, double other, double bound, const std::string& where) {
        if (!std::isfinite(reference) || !std::isfinite(other))
            throw Error("reference comparison: a figure of " + where + " is not finite");
        double use = std::fabs(other - reference) / bound;
        if (!seen_ || use > result_.use) {
            seen_ = true;
            result_.use = use;
            result_.reference = reference;
            result_.other = other;
            result_.where = where;
        }
    }

    Difference result() const {
        if (!seen_) throw Error("reference comparison: no " + result_.kind + " figure to compare");
        return result_;
    }

private:
    Difference result_;
    bool seen_ = false;
};

const Cell& match_cell(const std::vector<Cell>& cells, const std::string& name) {
    for (const Cell& cell : cells)
        if (cell.name == name) return cell;
    throw Error("reference comparison: cell " + name + " is missing from the other run");
}

void check_indices(const Table& a, const Table& b, const std::string& where) {
    if (a.index_1 != b.index_1 || a.index_2 != b.index_2 || a.values.size() != b.values.size())
        throw Error("reference comparison: the tables of " + where + " have other indices");
    for (size_t i = 0; i < a.values.size(); ++i)
        if (a.values[i].size() != b.values[i].size() || a.values[i].size() != a.index_2.size())
            throw Error("reference comparison: the tables of " + where + " have other indices");
}

// 2 % of a figure, and never zero, so that two zeros compare as equal
double relative(double figure) { return std::max(0.02 * std::fabs(figure), 1e-12); }

}  // namespace

std::vector<Difference> compare_runs(const std::vector<Cell>& reference,
                                     const std::vector<EntrySource>& reference_sources,
                                     const std::vector<Cell>& other, const std::vector<EntrySource>& other_sources) {
    const char* timing_kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    std::vector<Tally> timing;
    for (const char* kind : timing_kinds) timing.emplace_back(kind);
    Tally energy("energy"), capacitance("capacitance");
    auto reference_states = index_sources(reference_sources), other_states = index_sources(other_sources);
    if (reference.empty()) throw Error("reference comparison: the reference has no cell");

    for (const Cell& ref : reference) {
        const Cell& got = match_cell(other, ref.name);
        for (const InputPin& pin : ref.inputs) {
            auto found = std::find_if(got.inputs.begin(), got.inputs.end(),
                                      [&](const InputPin& p) { return p.name == pin.name; });
            if (found == got.inputs.end())
                throw Error("reference comparison: " + ref.name + " pin " + pin.name + " is missing");
            capacitance.add(pin.rise_capacitance, found->rise_capacitance, relative(pin.rise_capacitance),
                            ref.name + " " + pin.name + " rise_capacitance");
            capacitance.add(pin.fall_capacitance, found->fall_capacitance, relative(pin.fall_capacitance),
                            ref.name + " " + pin.name + " fall_capacitance");
        }
        for (const OutputPin& out : ref.outputs) {
            auto match = std::find_if(got.outputs.begin(), got.outputs.end(),
                                      [&](const OutputPin& p) { return p.name == out.name; });
            if (match == got.outputs.end())
                throw Error("reference comparison: " + ref.name + " pin " + out.name + " is missing");
            for (const TimingArc& arc : out.timing) {
                auto same = std::find_if(match->timing.begin(), match->timing.end(), [&](const TimingArc& t) {
                    return t.related_pin == arc.related_pin && t.sense == arc.sense;
                });
                std::string name = ref.name + " " + arc.related_pin + " to " + out.name + " " + arc.sense;
                if (same == match->timing.end()) throw Error("reference comparison: the arc " + name + " is missing");
                const Table* mine[] = {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition};
                const Table* theirs[] = {&same->cell_rise, &same->cell_fall, &same->rise_transition,
                                         &same->fall_transition};
                for (int k = 0; k < 4; ++k) {
                    check_indices(*mine[k], *theirs[k], name + " " + timing_kinds[k]);
                    for (size_t i = 0; i < mine[k]->index_1.size(); ++i)
                        for (size_t j = 0; j < mine[k]->index_2.size(); ++j) {
                            double a = mine[k]->values[i][j], b = theirs[k]->values[i][j];
                            SourceKey key{ref.name, out.name, arc.related_pin, arc.sense, timing_kinds[k], (int)i,
                                          (int)j};
                            char point[160];
                            std::snprintf(point, sizeof point, " %s at (%zu, %zu), state %s and %s", timing_kinds[k],
                                          i, j, state_text(reference_states, key).c_str(),
                                          state_text(other_states, key).c_str());
                            timing[k].add(a, b, std::max(0.01 * std::fabs(a), 0.001), name + point);
                        }
                }
            }
            for (const PowerArc& arc : out.power) {
                auto same = std::find_if(match->power.begin(), match->power.end(),
                                         [&](const PowerArc& p) { return p.related_pin == arc.related_pin; });
                std::string name = ref.name + " " + arc.related_pin + " to " + out.name;
                if (same == match->power.end())
                    throw Error("reference comparison: the energy of " + name + " is missing");
                for (auto [mine, theirs, edge] :
                     {std::tuple{&arc.rise_power, &same->rise_power, "rise_power"},
                      std::tuple{&arc.fall_power, &same->fall_power, "fall_power"}}) {
                    check_indices(*mine, *theirs, name + " " + edge);
                    for (size_t i = 0; i < mine->index_1.size(); ++i)
                        for (size_t j = 0; j < mine->index_2.size(); ++j) {
                            char point[80];
                            std::snprintf(point, sizeof point, " %s at (%zu, %zu)", edge, i, j);
                            double a = mine->values[i][j];
                            energy.add(a, theirs->values[i][j], relative(a), name + point);
                        }
                }
            }
        }
    }
    std::vector<Difference> result;
    for (const Tally& tally : timing) result.push_back(tally.result());
    result.push_back(energy.result());
    result.push_back(capacitance.result());
    return result;
}

}  // namespace tavel::lib
