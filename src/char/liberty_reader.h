// Liberty reading
#pragma once

#include <map>
#include <string>
#include <vector>

namespace tavel::lib {

// One Liberty group, such as cell ("x") { ... }, with its simple attributes
// (name : value ;) and complex attributes (name (a, b, ...) ;) in file order
struct Group {
    std::string type;                                    // cell, pin, timing, cell_rise, ...
    std::vector<std::string> names;                      // the arguments in parentheses, unquoted
    std::map<std::string, std::string> simple;           // unquoted values
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;
    std::vector<Group> groups;
    int line = 0;                                        // where the group opens

    const Group* child(const std::string& type, const std::string& name) const;  // first match or null
    std::vector<const Group*> children(const std::string& type) const;
    const std::vector<std::string>* attribute(const std::string& name) const;  // first complex one or null
};

// Parse a whole Liberty file. Throws Error naming the file and line on an
// unreadable file, an unbalanced brace, a missing semicolon or any token
// that does not fit the grammar.
Group read_liberty(const std::string& path);
Group parse_liberty(const std::string& text, const std::string& origin);

// A table of a timing or power group: index_1 and index_2 in the library's
// units and values[index_1][index_2]. Throws Error on a table whose values
// do not fill its indices or do not read as numbers.
struct Table {
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;
};
Table read_table(const Group& table);

// The index_1 and index_2 of the first cell_rise table of `pin` of `cell`
Table kit_grid(const Group& library, const std::string& cell, const std::string& pin);

}  // namespace tavel::lib
