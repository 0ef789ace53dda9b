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
    std::ostringstream block;
    block << "    specify\n";
    for (const Group* pin : cell_group->children("pin")) {
        auto direction = pin->simple.find("direction");
        if (direction == pin->simple.end() || direction->second != "output") continue;
        const std::string output = pin->names.empty() ? "" : pin->names.front();

        std::vector<const Group*> timings = pin->children("timing");
        if (timings.empty()) throw Error("output " + output + " of cell " + cell + " has no timing groups");

        std::vector<std::string> inputs;
        std::map<std::string, Delay> delays;
        for (const Group* timing : timings) {
            auto type = timing->simple.find("timing_type");
            if (type != timing->simple.end() && type->second != "combinational")
                throw Error("timing group at line " + std::to_string(timing->line) + " of " + output +
                            " has timing_type " + type->second + ", which a specify path cannot carry");
            auto related = timing->simple.find("related_pin");
            if (related == timing->simple.end())
                throw Error("timing group at line " + std::to_string(timing->line) + " of " + output +
                            " has no related_pin");

            // Take every pin of a related_pin list such as "A B"
            std::istringstream names(related->second);
            std::string input;
            while (names >> input) {
                if (!delays.count(input)) inputs.push_back(input);
                Delay& delay = delays[input];
                delay.rise = std::max(delay.rise, entry(*timing, "cell_rise", output, input, point));
                delay.fall = std::max(delay.fall, entry(*timing, "cell_fall", output, input, point));
            }
        }
        if (inputs.empty()) throw Error("output " + output + " of cell " + cell + " has no related pins");

        for (const std::string& input : inputs) {
            const Delay& delay = delays[input];
            block << "        (" << input << " => " << output << ") = (" << format_delay(delay.rise) << ", "
                  << format_delay(delay.fall) << ");\n";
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
