// A cell's function from the user-defined primitives of its functional Verilog
#include "netlist/function.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>

#include "core/error.h"

namespace tavel {

namespace {

// Tables are over every input, so keep them small
constexpr int kMaxInputs = 16;

struct Token {
    std::string text;  // empty at the end of the file
    int line = 0;
};

bool word_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$' || c == '\'';
}

bool is_identifier(const std::string& text) {
    if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_')) return false;
    for (char c : text)
        if (!word_char(c) || c == '\'') return false;
    return true;
}

// Words that end a table even when its endtable is missing
bool ends_table(const std::string& word) {
    return word == "endtable" || word == "endprimitive" || word == "primitive" || word == "module" ||
           word == "endmodule";
}

// Split the text into words and single characters. Comments and compiler
// directives (`timescale and the like, to the end of their line) are dropped.
// Inside a table every entry is a token of its own, as entries need no space
// between them, and an edge such as (01) is one token.
std::vector<Token> tokenize(const std::string& text) {
    std::vector<Token> tokens;
    int line = 1;
    bool table = false;
    size_t i = 0;
    const size_t n = text.size();
    while (i < n) {
        char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '/' && i + 1 < n && text[i + 1] == '/') {
            while (i < n && text[i] != '\n') ++i;
        } else if (c == '/' && i + 1 < n && text[i + 1] == '*') {
            for (i += 2; i < n && !(text[i] == '*' && i + 1 < n && text[i + 1] == '/'); ++i)
                if (text[i] == '\n') ++line;
            i = std::min(n, i + 2);
        } else if (c == '`') {
            while (i < n && text[i] != '\n') ++i;
        } else if (word_char(c)) {
            size_t start = i;
            while (i < n && word_char(text[i])) ++i;
            std::string word = text.substr(start, i - start);
            if (!table) {
                tokens.push_back({word, line});
                table = word == "table";
            } else if (ends_table(word)) {
                tokens.push_back({word, line});
                table = false;
            } else {
                for (char entry : word) tokens.push_back({std::string(1, entry), line});
            }
        } else if (table && c == '(') {
            size_t start = i;
            while (i < n && text[i] != ')' && text[i] != '\n') ++i;
            if (i < n && text[i] == ')') ++i;
            tokens.push_back({text.substr(start, i - start), line});
        } else {
            tokens.push_back({std::string(1, c), line});
            ++i;
        }
    }
    tokens.push_back({"", line});
    return tokens;
}

struct Row {
    std::vector<std::vector<std::string>> fields;  // split at ':'
    int line = 0;
};

struct Primitive {
    std::string name;
    int line = 0;
    std::vector<std::string> ports;  // the output first
    bool sequential = false;
    std::vector<Row> rows;
};

struct Instance {
    std::string primitive;
    std::string name;
    std::vector<std::string> pins;
    int line = 0;
};

struct Module {
    std::string name;
    int line = 0;
    std::vector<std::string> ports;
    std::map<std::string, std::string> direction;  // "input" or "output"
    std::map<std::string, int> declared_at;
    std::vector<Instance> instances;
};

// The levels of a row in the primitive's input order, as "01"
std::string levels_text(int combination, int inputs) {
    std::string text;
    for (int j = inputs - 1; j >= 0; --j) text += (combination >> j) & 1 ? '1' : '0';
    return text;
}

class Reader {
public:
    Reader(const std::string& text, const std::string& file_name) : tokens_(tokenize(text)), file_(file_name) {}

    CellFunction read(const std::string& cell) {
        index(cell);
        if (!module_at_) throw Error(file_ + ": no module " + cell);
        pos_ = *module_at_;
        Module module = parse_module();

        CellFunction function;
        function.cell = cell;
        for (const auto& port : module.ports)
            if (module.direction[port] == "input") function.inputs.push_back(port);
        if (static_cast<int>(function.inputs.size()) > kMaxInputs)
            fail(module.line, "module " + cell + " has " + std::to_string(function.inputs.size()) +
                                  " inputs, more than " + std::to_string(kMaxInputs));

        std::map<std::string, const Instance*> driver;
        for (const auto& instance : module.instances) {
            const std::string& output = instance.pins.front();
            auto earlier = driver.find(output);
            if (earlier != driver.end())
                fail(instance.line, "output " + output + " is driven by instance " + instance.name + " and by " +
                                        earlier->second->name + " (line " + std::to_string(earlier->second->line) +
                                        ")");
            driver[output] = &instance;
        }
        for (const auto& port : module.ports) {
            if (module.direction[port] != "output") continue;
            auto found = driver.find(port);
            if (found == driver.end())
                fail(module.declared_at[port], "output " + port + " of module " + cell + " has no driving instance");
            function.outputs.push_back(output_function(*found->second, function.inputs));
        }
        return function;
    }

private:
    std::vector<Token> tokens_;
    std::string file_;
    size_t pos_ = 0;
    std::map<std::string, std::pair<size_t, int>> primitives_;  // token index and line
    std::optional<size_t> module_at_;

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw Error(file_ + ":" + std::to_string(line) + ": " + message);
    }
    const Token& peek() const { return tokens_[pos_]; }
    const Token& take() {
        const Token& token = tokens_[pos_];
        if (pos_ + 1 < tokens_.size()) ++pos_;
        return token;
    }
    bool at_end() const { return peek().text.empty(); }
    static std::string describe(const Token& token) {
        return token.text.empty() ? "the end of the file" : "'" + token.text + "'";
    }
    void expect(const std::string& text, const std::string& context) {
        if (peek().text != text) fail(peek().line, "expected '" + text + "' " + context + ", found " + describe(peek()));
        take();
    }
    std::string identifier(const std::string& context) {
        if (!is_identifier(peek().text)) fail(peek().line, "expected " + context + ", found " + describe(peek()));
        return take().text;
    }
    // Names separated by commas up to `end`, which is consumed
    std::vector<std::string> names(const std::string& end, const std::string& context) {
        std::vector<std::string> list;
        if (peek().text == "[") fail(peek().line, "buses are not supported in " + context);
        list.push_back(identifier("a name in " + context));
        while (peek().text == ",") {
            take();
            list.push_back(identifier("a name in " + context));
        }
        expect(end, "after " + context);
        return list;
    }
    // Move past the token `end`, or fail at `line` when the file ends first
    void skip_to(const std::string& end, int line, const std::string& message) {
        while (!at_end() && peek().text != end) take();
        if (at_end()) fail(line, message);
        take();
    }

    // Note where each primitive and the module `cell` start
    void index(const std::string& cell) {
        while (!at_end()) {
            const Token& keyword = take();
            if (keyword.text != "primitive" && keyword.text != "module")
                fail(keyword.line, "expected a module or primitive, found " + describe(keyword));
            size_t start = pos_ - 1;
            std::string name = identifier("the name of a " + keyword.text);
            std::string end = "end" + keyword.text;
            skip_to(end, keyword.line, keyword.text + " " + name + " has no " + end);
            if (keyword.text == "primitive") {
                auto earlier = primitives_.find(name);
                if (earlier != primitives_.end())
                    fail(keyword.line, "primitive " + name + " is defined twice (first at line " +
                                           std::to_string(earlier->second.second) + ")");
                primitives_[name] = {start, keyword.line};
            } else if (name == cell) {
                if (module_at_) fail(keyword.line, "module " + cell + " is defined twice");
                module_at_ = start;
            }
        }
    }

    Module parse_module() {
        Module module;
        module.line = take().line;
        module.name = identifier("the module name");
        expect("(", "after the module name");
        if (peek().text != ")")
            module.ports = names(")", "the port list of module " + module.name);
        else
            take();
        expect(";", "after the port list of module " + module.name);
        for (size_t i = 0; i < module.ports.size(); ++i)
            for (size_t j = 0; j < i; ++j)
                if (module.ports[i] == module.ports[j])
                    fail(module.line, "port " + module.ports[i] + " is listed twice in module " + module.name);
        auto is_port = [&](const std::string& name) {
            return std::find(module.ports.begin(), module.ports.end(), name) != module.ports.end();
        };

        while (peek().text != "endmodule") {
            const Token& start = take();
            const std::string& word = start.text;
            if (word == "input" || word == "output") {
                if (peek().text == "wire") take();
                for (const auto& name : names(";", word + " declaration")) {
                    if (!is_port(name))
                        fail(start.line, name + " is declared " + word + " but is not a port of module " + module.name);
                    if (module.direction.count(name))
                        fail(start.line, "port " + name + " is declared twice (first at line " +
                                             std::to_string(module.declared_at[name]) + ")");
                    module.direction[name] = word;
                    module.declared_at[name] = start.line;
                }
            } else if (word == "wire") {
                names(";", "wire declaration");
            } else if (word == "module" || word == "primitive" || word.empty()) {
                fail(module.line, "module " + module.name + " has no endmodule");
            } else if (word == "specify") {
                skip_to("endspecify", start.line, "specify block has no endspecify");
            } else if (is_identifier(word) && word != "inout" && word != "assign" && word != "reg") {
                Instance instance{word, "", {}, start.line};
                instance.name = peek().text == "(" ? word : identifier("an instance name");
                expect("(", "before the pins of instance " + instance.name);
                if (peek().text == ".")
                    fail(peek().line, "named pins are not supported in instance " + instance.name);
                instance.pins = names(")", "the pins of instance " + instance.name);
                expect(";", "after instance " + instance.name);
                module.instances.push_back(instance);
            } else {
                fail(start.line, "unsupported statement " + describe(start) + " in module " + module.name);
            }
        }
        for (const auto& port : module.ports)
            if (!module.direction.count(port))
                fail(module.line, "port " + port + " of module " + module.name + " is not declared input or output");

        for (const auto& instance : module.instances) {
            auto where = [&] { return " of instance " + instance.name; };
            for (size_t i = 0; i < instance.pins.size(); ++i) {
                const std::string& pin = instance.pins[i];
                if (!is_port(pin))
                    fail(instance.line, "pin " + pin + where() + " is not a port of module " + module.name);
                if (i == 0 && module.direction[pin] != "output")
                    fail(instance.line, "instance " + instance.name + " drives " + pin + ", which is not an output");
                if (i > 0 && module.direction[pin] != "input")
                    fail(instance.line, "pin " + pin + where() + " is not a module input");
            }
        }
        return module;
    }

    Primitive parse_primitive(const Instance& instance) {
        auto found = primitives_.find(instance.primitive);
        if (found == primitives_.end())
            fail(instance.line, "primitive " + instance.primitive + " of instance " + instance.name + " is not defined");
        pos_ = found->second.first;
        Primitive primitive;
        primitive.line = take().line;
        primitive.name = identifier("the primitive name");
        const std::string context = "primitive " + primitive.name;
        expect("(", "after the primitive name");
        primitive.ports = names(")", "the port list of " + context);
        expect(";", "after the port list of " + context);

        std::map<std::string, std::string> direction;
        bool has_table = false;
        while (peek().text != "endprimitive") {
            const Token& start = take();
            const std::string& word = start.text;
            if (word == "input" || word == "output" || word == "reg") {
                bool reg = word == "reg";
                if (word == "output" && peek().text == "reg") {
                    take();
                    reg = true;
                }
                for (const auto& name : names(";", word + " declaration of " + context)) {
                    if (std::find(primitive.ports.begin(), primitive.ports.end(), name) == primitive.ports.end())
                        fail(start.line, name + " is declared but is not a port of " + context);
                    if (reg) {
                        if (name != primitive.ports.front())
                            fail(start.line, "only the output of " + context + " may be a reg");
                        primitive.sequential = true;
                    }
                    if (word != "reg") {
                        if (direction.count(name)) fail(start.line, name + " is declared twice in " + context);
                        direction[name] = word;
                    }
                }
            } else if (word == "initial") {
                skip_to(";", start.line, "initial statement of " + context + " has no ';'");
            } else if (word == "table") {
                if (has_table) fail(start.line, context + " has two tables");
                has_table = true;
                read_rows(primitive, start.line);
            } else {
                fail(start.line, "unsupported statement " + describe(start) + " in " + context);
            }
        }
        for (size_t i = 0; i < primitive.ports.size(); ++i) {
            const std::string want = i == 0 ? "output" : "input";
            if (direction[primitive.ports[i]] != want)
                fail(primitive.line, "port " + primitive.ports[i] + " of " + context + " is not declared " + want +
                                         (i == 0 ? " (the first port is the output)" : ""));
        }
        if (!has_table) fail(primitive.line, context + " has no table");
        if (static_cast<int>(primitive.ports.size()) - 1 > kMaxInputs)
            fail(primitive.line, context + " has more than " + std::to_string(kMaxInputs) + " inputs");
        if (instance.pins.size() != primitive.ports.size())
            fail(instance.line, "instance " + instance.name + " has " + std::to_string(instance.pins.size()) +
                                    " pins but " + context + " has " + std::to_string(primitive.ports.size()) +
                                    " ports");
        return primitive;
    }

    void read_rows(Primitive& primitive, int table_line) {
        while (peek().text != "endtable") {
            if (at_end() || ends_table(peek().text))
                fail(table_line, "table of primitive " + primitive.name + " has no endtable");
            Row row;
            row.line = peek().line;
            row.fields.emplace_back();
            while (peek().text != ";") {
                if (at_end() || ends_table(peek().text))
                    fail(row.line, "row of primitive " + primitive.name + " does not end in ';'");
                std::string entry = take().text;
                if (entry == ":")
                    row.fields.emplace_back();
                else
                    row.fields.back().push_back(entry);
            }
            take();
            primitive.rows.push_back(row);
        }
        take();
    }

    // Level of every input combination, and with `sequential` of every
    // combination and current state (index 2 * combination + state)
    std::vector<char> expand(const Primitive& primitive) {
        const int inputs = static_cast<int>(primitive.ports.size()) - 1;
        const std::string& name = primitive.name;
        const size_t fields = primitive.sequential ? 3 : 2;
        const int states = primitive.sequential ? 2 : 1;
        std::vector<char> level(static_cast<size_t>(states) << inputs, 0);
        std::vector<int> given_at(level.size(), 0);

        for (const auto& row : primitive.rows) {
            auto bad = [&](const std::string& what) { fail(row.line, "primitive " + name + ": " + what); };
            for (const auto& field : row.fields)
                for (const auto& entry : field)
                    if (entry[0] == '(' || std::string("rRfFpPnN*").find(entry[0]) != std::string::npos)
                        bad("edge-sensitive rows are not supported: '" + entry + "'");
            std::string shape = std::to_string(inputs) + " input levels, ':'" +
                                (primitive.sequential ? " the current state, ':'" : "") + " and the " +
                                (primitive.sequential ? "next state" : "output");
            if (row.fields.size() != fields || static_cast<int>(row.fields[0].size()) != inputs)
                bad("unreadable row: expected " + shape);
            for (size_t f = 1; f < fields; ++f)
                if (row.fields[f].size() != 1) bad("unreadable row: expected " + shape);
            auto check = [&](const std::string& entry, const std::string& allowed, const std::string& what) {
                if (entry == "x" || entry == "X") bad("x is not supported, use 0, 1 or ?");
                if (entry.size() != 1 || allowed.find(entry[0]) == std::string::npos)
                    bad(what + " '" + entry + "' is not " + (allowed == "01" ? "0 or 1" : allowed == "01-" ? "0, 1 or -" : "0, 1, ? or b"));
            };
            for (const auto& entry : row.fields[0]) check(entry, "01?bB", "input level");
            const std::string& out = row.fields.back()[0];
            if (primitive.sequential) {
                check(row.fields[1][0], "01?bB", "current state");
                check(out, "01-", "next state");
            } else {
                check(out, "01", "output");
            }

            for (size_t key = 0; key < level.size(); ++key) {
                int combination = static_cast<int>(key) / states, state = static_cast<int>(key) % states;
                bool matches = true;
                for (int j = 0; j < inputs && matches; ++j) {
                    char entry = row.fields[0][j][0];
                    int bit = (combination >> (inputs - 1 - j)) & 1;
                    matches = entry == '?' || entry == 'b' || entry == 'B' || entry - '0' == bit;
                }
                if (primitive.sequential) {
                    char current = row.fields[1][0][0];
                    matches = matches && (current == '?' || current == 'b' || current == 'B' || current - '0' == state);
                }
                if (!matches) continue;
                char value = out[0] == '-' ? static_cast<char>('0' + state) : out[0];
                if (level[key] && level[key] != value)
                    fail(row.line, "row " + row_text(combination, inputs, primitive.sequential, state) +
                                       " is given twice in primitive " + name + " with " +
                                       (primitive.sequential ? "next states " : "outputs ") +
                                       std::string(1, level[key]) + " (line " + std::to_string(given_at[key]) +
                                       ") and " + std::string(1, value));
                level[key] = value;
                given_at[key] = row.line;
            }
        }
        for (size_t key = 0; key < level.size(); ++key)
            if (!level[key])
                fail(primitive.line, "primitive " + name + " has no row " +
                                         row_text(static_cast<int>(key) / states, inputs, primitive.sequential,
                                                  static_cast<int>(key) % states));
        if (!primitive.sequential) return level;

        // Each combination either takes one level or holds
        std::vector<char> kind(size_t(1) << inputs);
        bool holds = false;
        for (size_t c = 0; c < kind.size(); ++c) {
            char low = level[2 * c], high = level[2 * c + 1];
            if (low == high) {
                kind[c] = low;
            } else if (low == '0' && high == '1') {
                kind[c] = '-';
                holds = true;
            } else {
                fail(given_at[2 * c + 1], "primitive " + name + " at row " + levels_text(static_cast<int>(c), inputs) +
                                              " neither holds nor takes one level");
            }
        }
        if (!holds) fail(primitive.line, "primitive " + name + " has reg but no row where it holds");
        return kind;
    }

    static std::string row_text(int combination, int inputs, bool sequential, int state) {
        return levels_text(combination, inputs) + (sequential ? " : " + std::to_string(state) : "");
    }

    OutputFunction output_function(const Instance& instance, const std::vector<std::string>& inputs) {
        Primitive primitive = parse_primitive(instance);
        std::vector<char> table = expand(primitive);

        OutputFunction output;
        output.name = instance.pins.front();
        output.latch = primitive.sequential;
        const int n = static_cast<int>(inputs.size());
        std::vector<int> source;  // module input index of each primitive input
        for (size_t i = 1; i < instance.pins.size(); ++i)
            source.push_back(static_cast<int>(std::find(inputs.begin(), inputs.end(), instance.pins[i]) -
                                              inputs.begin()));
        auto bit = [&](int row, int input) { return (row >> (n - 1 - input)) & 1; };
        for (int row = 0; row < (1 << n); ++row) {
            int combination = 0;
            for (int input : source) combination = combination * 2 + bit(row, input);
            output.table += table[combination];
        }
        if (!output.latch) return output;

        // The enable: the one input whose level alone decides transparency
        for (int e = 0; e < n && output.enable.empty(); ++e)
            for (int high : {1, 0}) {
                bool fits = true;
                for (int row = 0; row < (1 << n) && fits; ++row)
                    fits = (output.table[row] != '-') == (bit(row, e) == high);
                if (!fits) continue;
                for (int d = 0; d < n && output.data.empty(); ++d) {
                    bool follows = d != e;
                    for (int row = 0; row < (1 << n) && follows; ++row)
                        follows = output.table[row] == '-' || output.table[row] - '0' == bit(row, d);
                    if (follows) output.data = inputs[d];
                }
                output.enable = inputs[e];
                output.enable_high = high;
                break;
            }
        if (output.enable.empty() || output.data.empty())
            fail(primitive.line, "primitive " + primitive.name + " is not a latch of one enable and one data pin");
        return output;
    }
};

}  // namespace

CellFunction parse_cell_function(const std::string& text, const std::string& cell, const std::string& file_name) {
    return Reader(text, file_name).read(cell);
}

CellFunction read_cell_function(const std::string& path, const std::string& cell) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open");
    std::stringstream text;
    text << file.rdbuf();
    return parse_cell_function(text.str(), cell, path);
}

int row_of(const CellFunction& function, const std::vector<std::pair<std::string, bool>>& levels) {
    const int n = static_cast<int>(function.inputs.size());
    std::vector<int> level(n, -1);
    for (const auto& [pin, high] : levels) {
        auto at = std::find(function.inputs.begin(), function.inputs.end(), pin);
        if (at == function.inputs.end()) throw Error("cell " + function.cell + " has no input " + pin);
        int& slot = level[at - function.inputs.begin()];
        if (slot >= 0) throw Error("input " + pin + " of cell " + function.cell + " is given twice");
        slot = high ? 1 : 0;
    }
    int row = 0;
    for (int i = 0; i < n; ++i) {
        if (level[i] < 0) throw Error("no level given for input " + function.inputs[i] + " of cell " + function.cell);
        row = row * 2 + level[i];
    }
    return row;
}

}  // namespace tavel
