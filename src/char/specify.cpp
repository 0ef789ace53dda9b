// Verilog with specify delays
#include "char/specify.h"

#include "core/error.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>
#include <vector>

namespace tavel::lib {

namespace {

struct Delay {
    double rise = -INFINITY;
    double fall = -INFINITY;
};

bool is_identifier(char letter) {
    return std::isalnum(static_cast<unsigned char>(letter)) || letter == '_' || letter == '$';
}

// Find every occurrence of a keyword that stands as a whole word
std::vector<size_t> keyword_positions(const std::string& text, const std::string& keyword) {
    std::vector<size_t> found;
    for (size_t at = text.find(keyword); at != std::string::npos; at = text.find(keyword, at + 1)) {
        bool starts = at == 0 || !is_identifier(text[at - 1]);
        size_t after = at + keyword.size();
        bool ends = after == text.size() || !is_identifier(text[after]);
        if (starts && ends) found.push_back(at);
    }
    return found;
}

// Print the shortest fixed-point text that reads back as the same double
std::string format_delay(double value) {
    char text[64];
    for (int digits = 1; digits <= 17; ++digits) {
        std::snprintf(text, sizeof text, "%.*f", digits, value);
        if (std::strtod(text, nullptr) == value) return text;
    }
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

// Require the library's time unit to be Liberty's default of 1 ns
void check_time_unit(const Group& library) {
    auto unit = library.simple.find("time_unit");
    if (unit != library.simple.end() && unit->second != "1ns")
        throw Error("library time_unit " + unit->second + " is not 1ns, which the specify delays are written in");
}

// Check that an existing `timescale has a 1 ns unit
void check_timescale(const std::string& module, size_t at) {
    size_t end = module.find('\n', at);
    std::string line = module.substr(at, end == std::string::npos ? std::string::npos : end - at);
    std::string compact;
    for (char letter : line)
        if (!std::isspace(static_cast<unsigned char>(letter))) compact += letter;
    if (compact.rfind("`timescale1ns/", 0) != 0)
        throw Error("module has " + line + ", but the specify delays are in ns");
}

double entry(const Group& timing, const std::string& type, const std::string& output, const std::string& input,
             GridPoint point) {
    std::vector<const Group*> tables = timing.children(type);
    if (tables.empty())
        throw Error("timing group at line " + std::to_string(timing.line) + " of " + output + " from " + input +
                    " has no " + type + " table");
    const Group& group = *tables.front();
    Table table = read_table(group);
    if (table.index_2.empty())
        throw Error(type + " at line " + std::to_string(group.line) + " of " + output + " from " + input +
                    " is not a two-dimensional table");
    if (point.slew < 0 || point.load < 0 || (size_t)point.slew >= table.index_1.size() ||
        (size_t)point.load >= table.index_2.size())
        throw Error("point (slew " + std::to_string(point.slew) + ", load " + std::to_string(point.load) +
                    ") is outside the " + std::to_string(table.index_1.size()) + "x" +
                    std::to_string(table.index_2.size()) + " " + type + " table at line " +
                    std::to_string(group.line) + " of " + output + " from " + input);
    return table.values[point.slew][point.load];
}

// The grid point's indices and values, as a comment names them
std::string point_text(const Group& timing, const std::string& type, GridPoint point, const char* unit_2 = "pF") {
    Table table = read_table(*timing.children(type).front());
    char text[160];
    if (table.index_2.empty())
        std::snprintf(text, sizeof text, "index_1[%d] (%g ns)", point.slew, table.index_1.at(point.slew));
    else
        std::snprintf(text, sizeof text, "index_1[%d] (%g ns), index_2[%d] (%g %s)", point.slew,
                      table.index_1.at(point.slew), point.load, table.index_2.at(point.load), unit_2);
    return text;
}

// The largest entry of a constraint table and where it lies; a
// one-dimensional table (a pulse width) has its index in `slew`
std::pair<double, GridPoint> largest_entry(const Group& timing, const std::string& type, const std::string& pin) {
    std::vector<const Group*> tables = timing.children(type);
    if (tables.empty())
        throw Error("timing group at line " + std::to_string(timing.line) + " of " + pin + " has no " + type);
    Table table = read_table(*tables.front());
    if (table.values.empty() || table.values.front().empty())
        throw Error(type + " at line " + std::to_string(tables.front()->line) + " of " + pin + " has no entries");
    std::pair<double, GridPoint> found{-INFINITY, {0, 0}};
    for (size_t i = 0; i < table.values.size(); ++i)
        for (size_t j = 0; j < table.values[i].size(); ++j) {
            GridPoint at = table.index_2.empty() ? GridPoint{(int)j, 0} : GridPoint{(int)i, (int)j};
            if (table.values[i][j] > found.first) found = {table.values[i][j], at};
        }
    return found;
}

}  // namespace

std::string add_specify(const std::string& module, const Group& library, const std::string& cell,
                        GridPoint point) {
    std::vector<size_t> ends = keyword_positions(module, "endmodule");
    if (ends.size() != 1)
        throw Error("module text has " + std::to_string(ends.size()) + " endmodule keywords, expected exactly one");
    if (!keyword_positions(module, "specify").empty()) throw Error("module already has a specify block");

    const Group* cell_group = library.child("cell", cell);
    if (!cell_group) throw Error("no cell " + cell + " in the library");
    check_time_unit(library);

    // Collect the largest delays of each path
    std::string library_name = library.names.empty() ? "the library" : library.names.front();
    std::ostringstream block;
    block << "    specify\n";
    for (const Group* pin : cell_group->children("pin")) {
        auto direction = pin->simple.find("direction");
        if (direction == pin->simple.end() || direction->second != "output") continue;
        const std::string output = pin->names.empty() ? "" : pin->names.front();

        std::vector<const Group*> timings = pin->children("timing");
        if (timings.empty()) throw Error("output " + output + " of cell " + cell + " has no timing groups");

        struct Path {
            std::string input, edge, data, where;
            Delay delay;
        };
        std::vector<Path> paths;
        for (const Group* timing : timings) {
            auto type = timing->simple.find("timing_type");
            std::string kind = type == timing->simple.end() ? "combinational" : type->second;
            std::string edge, data;
            if (kind == "rising_edge" || kind == "falling_edge") {
                // An opening edge passes the latch's data pin
                const Group* latch = cell_group->child("latch", "IQ");
                auto data_in = latch ? latch->simple.find("data_in") : std::map<std::string, std::string>::const_iterator{};
                if (!latch || data_in == latch->simple.end())
                    throw Error("timing group at line " + std::to_string(timing->line) + " of " + output +
                                " has timing_type " + kind + " but the cell has no latch with a data_in");
                edge = kind == "rising_edge" ? "posedge " : "negedge ";
                data = data_in->second;
            } else if (kind != "combinational") {
                throw Error("timing group at line " + std::to_string(timing->line) + " of " + output +
                            " has timing_type " + kind + ", which a specify path cannot carry");
            }
            auto related = timing->simple.find("related_pin");
            if (related == timing->simple.end())
                throw Error("timing group at line " + std::to_string(timing->line) + " of " + output +
                            " has no related_pin");

            // Take every pin of a related_pin list such as "A B"
            std::istringstream names(related->second);
            std::string input;
            while (names >> input) {
                auto found = std::find_if(paths.begin(), paths.end(),
                                          [&](const Path& path) { return path.input == input && path.edge == edge; });
                double rise = entry(*timing, "cell_rise", output, input, point);
                double fall = entry(*timing, "cell_fall", output, input, point);
                if (found == paths.end()) {
                    paths.push_back({input, edge, data, point_text(*timing, "cell_rise", point), {}});
                    found = paths.end() - 1;
                }
                found->delay.rise = std::max(found->delay.rise, rise);
                found->delay.fall = std::max(found->delay.fall, fall);
            }
        }
        if (paths.empty()) throw Error("output " + output + " of cell " + cell + " has no related pins");

        for (const Path& path : paths) {
            block << "        // cell_rise and cell_fall of " << output << " from " << path.input
                  << (path.edge.empty() ? "" : " (" + path.edge.substr(0, path.edge.size() - 1) + ")")
                  << ", the largest over its timing groups at " << path.where << " of " << library_name << "\n";
            if (path.edge.empty())
                block << "        (" << path.input << " => " << output << ") = (";
            else
                block << "        (" << path.edge << path.input << " => (" << output << " +: " << path.data << ")) = (";
            block << format_delay(path.delay.rise) << ", " << format_delay(path.delay.fall) << ");\n";
        }
    }

    // Setup and hold of each constrained pin, and pulse widths
    for (const Group* pin : cell_group->children("pin")) {
        const std::string name = pin->names.empty() ? "" : pin->names.front();
        std::map<std::string, std::map<std::string, const Group*>> checks;  // related pin, type
        for (const Group* timing : pin->children("timing")) {
            auto type = timing->simple.find("timing_type");
            if (type == timing->simple.end()) continue;
            auto related = timing->simple.find("related_pin");
            if (related == timing->simple.end())
                throw Error("timing group at line " + std::to_string(timing->line) + " of " + name +
                            " has no related_pin");
            const std::string& kind = type->second;
            if (kind == "min_pulse_width") {
                bool high = !timing->children("rise_constraint").empty();
                std::string table = high ? "rise_constraint" : "fall_constraint";
                auto [width, at] = largest_entry(*timing, table, name);
                block << "        // min_pulse_width " << table << " of " << name << ", its largest entry, at "
                      << point_text(*timing, table, at) << " of " << library_name << "\n";
                block << "        $width(" << (high ? "posedge " : "negedge ") << name << ", " << format_delay(width)
                      << ");\n";
            } else if (kind.rfind("setup_", 0) == 0 || kind.rfind("hold_", 0) == 0) {
                checks[related->second][kind.substr(0, kind.find('_'))] = timing;
                checks[related->second]["edge"] = timing;
                if (kind.find("_falling") == std::string::npos && kind.find("_rising") == std::string::npos)
                    throw Error("timing group at line " + std::to_string(timing->line) + " of " + name +
                                " has timing_type " + kind + ", which no $setuphold carries");
            }
        }
        for (const auto& [related, kinds] : checks) {
            if (!kinds.count("setup") || !kinds.count("hold"))
                throw Error("pin " + name + " of cell " + cell + " has a setup or a hold against " + related +
                            " without the other");
            const Group& setup = *kinds.at("setup");
            const Group& hold = *kinds.at("hold");
            bool falling = setup.simple.at("timing_type").find("_falling") != std::string::npos;
            for (const char* table : {"rise_constraint", "fall_constraint"}) {
                auto [setup_value, setup_at] = largest_entry(setup, table, name);
                auto [hold_value, hold_at] = largest_entry(hold, table, name);
                block << "        // setup and hold " << table << " of " << name << " against " << related
                      << ", the largest entries, at " << point_text(setup, table, setup_at, "ns") << " and "
                      << point_text(hold, table, hold_at, "ns") << " of " << library_name << "\n";
                block << "        $setuphold(" << (falling ? "negedge " : "posedge ") << related << ", "
                      << (std::string(table) == "rise_constraint" ? "posedge " : "negedge ") << name << ", "
                      << format_delay(setup_value) << ", " << format_delay(hold_value) << ");\n";
            }
        }
    }
    block << "    endspecify\n";

    // Place the block on its own lines just before endmodule
    size_t at = ends.front();
    size_t line_start = module.rfind('\n', at);
    line_start = line_start == std::string::npos ? 0 : line_start + 1;
    bool alone = std::all_of(module.begin() + line_start, module.begin() + at,
                             [](char letter) { return std::isspace(static_cast<unsigned char>(letter)); });
    std::string result = alone ? module.substr(0, line_start) + block.str() + module.substr(line_start)
                               : module.substr(0, at) + "\n" + block.str() + module.substr(at);

    // Keep an existing 1 ns timescale or add one at the top
    std::vector<size_t> timescales;
    for (size_t found = result.find("`timescale"); found != std::string::npos;
         found = result.find("`timescale", found + 1))
        timescales.push_back(found);
    for (size_t found : timescales) check_timescale(result, found);
    if (timescales.empty()) result = "`timescale 1ns / 1ps\n" + result;
    return result;
}

}  // namespace tavel::lib
