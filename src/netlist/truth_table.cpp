// Adder truth tables from Verilog UDPs
#include "netlist/truth_table.h"

#include <fstream>
#include <regex>
#include <sstream>

#include "core/error.h"

namespace tavel {

namespace {

std::string read_primitive(const std::string& text, const std::string& name, const std::string& file_name) {
    std::istringstream in(text);
    std::string line;
    int number = 0, start = 0;
    bool inside = false, in_table = false;
    std::string rows(8, '?');
    std::regex header("^\\s*primitive\\s+" + name + "\\s*\\(");
    std::regex row("^\\s*([01])\\s+([01])\\s+([01])\\s*:\\s*(\\S)\\s*;\\s*(//.*)?$");

    while (std::getline(in, line)) {
        ++number;
        auto where = [&] { return file_name + ":" + std::to_string(number) + ": "; };
        if (!inside) {
            if (std::regex_search(line, header)) {
                inside = true;
                start = number;
            }
            continue;
        }
        std::string trimmed = std::regex_replace(line, std::regex("^\\s+|\\s+$"), "");
        if (trimmed == "table") {
            in_table = true;
            continue;
        }
        if (trimmed == "endtable") {
            in_table = false;
            continue;
        }
        if (trimmed == "endprimitive") {
            for (int r = 0; r < 8; ++r)
                if (rows[r] == '?')
                    throw Error(file_name + ":" + std::to_string(start) + ": primitive " + name + " has no row " +
                                std::to_string(r >> 2) + std::to_string((r >> 1) & 1) + std::to_string(r & 1));
            return rows;
        }
        if (!in_table || trimmed.empty() || trimmed.rfind("//", 0) == 0) continue;

        std::smatch match;
        if (!std::regex_match(line, match, row)) throw Error(where() + "unreadable table row in " + name);
        char out = match[4].str()[0];
        if (out != '0' && out != '1') throw Error(where() + "output '" + match[4].str() + "' is not 0 or 1");
        int index = (match[1] == "1" ? 4 : 0) + (match[2] == "1" ? 2 : 0) + (match[3] == "1" ? 1 : 0);
        if (rows[index] != '?') throw Error(where() + "row " + match[1].str() + match[2].str() + match[3].str() +
                                            " appears twice in " + name);
        rows[index] = out;
    }
    if (inside) throw Error(file_name + ":" + std::to_string(start) + ": primitive " + name + " has no endprimitive");
    throw Error(file_name + ": no primitive " + name);
}

}  // namespace

AdderTable parse_adder_table(const std::string& text, const std::string& cell, const std::string& file_name) {
    return {read_primitive(text, cell + "_sum", file_name), read_primitive(text, cell + "_cout", file_name)};
}

AdderTable read_adder_table(const std::string& path, const std::string& cell) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open");
    std::stringstream text;
    text << file.rdbuf();
    return parse_adder_table(text.str(), cell, path);
}

int count_differences(const AdderTable& table) {
    int count = 0;
    for (int r = 0; r < 8; ++r) {
        count += table.sum[r] != kExactAdder.sum[r];
        count += table.cout[r] != kExactAdder.cout[r];
    }
    return count;
}

std::string describe_differences(const AdderTable& table) {
    std::string text;
    for (const char* output : {"SUM", "COUT"}) {
        const std::string& mine = std::string(output) == "SUM" ? table.sum : table.cout;
        const std::string& exact = std::string(output) == "SUM" ? kExactAdder.sum : kExactAdder.cout;
        for (int r = 0; r < 8; ++r)
            if (mine[r] != exact[r]) {
                if (!text.empty()) text += ", ";
                text += std::string(output) + " at " + std::to_string(r >> 2) + std::to_string((r >> 1) & 1) +
                        std::to_string(r & 1);
            }
    }
    return text.empty() ? "none" : text;
}

}  // namespace tavel
