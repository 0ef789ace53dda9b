// Liberty reading
#include "char/liberty_reader.h"

#include "core/error.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>

namespace tavel::lib {

namespace {

enum class Kind { word, string, punctuation, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    int line = 0;
};

bool is_punctuation(char letter) {
    return letter == '(' || letter == ')' || letter == '{' || letter == '}' || letter == ':' || letter == ';' ||
           letter == ',';
}

bool is_space(char letter) {
    return letter == ' ' || letter == '\t' || letter == '\r' || letter == '\f' || letter == '\v';
}

class Lexer {
public:
    Lexer(const std::string& text, const std::string& origin) : text_(text), origin_(origin) {}

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw Error(origin_ + ":" + std::to_string(line) + ": " + message);
    }

    Token next() {
        skip_blanks();
        Token token;
        token.line = line_;
        if (position_ >= text_.size()) return token;

        char letter = text_[position_];
        if (is_punctuation(letter)) {
            token.kind = Kind::punctuation;
            token.text.assign(1, letter);
            ++position_;
        } else if (letter == '"') {
            token.kind = Kind::string;
            token.text = quoted();
        } else if (letter == '\\') {
            fail(line_, "stray backslash that does not end the line");
        } else {
            token.kind = Kind::word;
            size_t begin = position_;
            while (position_ < text_.size()) {
                char inside = text_[position_];
                if (is_space(inside) || inside == '\n' || inside == '"' || inside == '\\' || is_punctuation(inside))
                    break;
                ++position_;
            }
            token.text.assign(text_, begin, position_ - begin);
        }
        return token;
    }

private:
    // Skip spaces, newlines, comments and line continuations
    void skip_blanks() {
        while (position_ < text_.size()) {
            char letter = text_[position_];
            if (letter == '\n') {
                ++line_;
                ++position_;
            } else if (is_space(letter)) {
                ++position_;
            } else if (letter == '\\' && continuation(position_ + 1)) {
                continue;
            } else if (letter == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
                int opened = line_;
                size_t close = text_.find("*/", position_ + 2);
                if (close == std::string::npos) fail(opened, "comment is not closed before end of file");
                for (size_t i = position_; i < close; ++i) line_ += text_[i] == '\n';
                position_ = close + 2;
            } else if (letter == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '/') {
                size_t newline = text_.find('\n', position_);
                position_ = newline == std::string::npos ? text_.size() : newline;
            } else {
                break;
            }
        }
    }

    // Step over a line continuation (a backslash, blanks, a newline) if one starts here
    bool continuation(size_t after) {
        size_t index = after;
        while (index < text_.size() && is_space(text_[index])) ++index;
        if (index < text_.size() && text_[index] != '\n') return false;
        if (index < text_.size()) {
            ++line_;
            ++index;
        }
        position_ = index;
        return true;
    }

    // Read a quoted string. A newline inside one is refused, so an open quote
    // is reported on its own line rather than wherever the next quote falls.
    std::string quoted() {
        int opened = line_;
        std::string value;
        ++position_;
        while (true) {
            if (position_ >= text_.size()) fail(opened, "end of file inside a string");
            char letter = text_[position_];
            if (letter == '"') {
                ++position_;
                return value;
            }
            if (letter == '\n') fail(opened, "string is not closed on its line");
            if (letter == '\\' && continuation(position_ + 1)) continue;
            value += letter;
            ++position_;
        }
    }

    const std::string& text_;
    std::string origin_;
    size_t position_ = 0;
    int line_ = 1;
};

std::string describe(const Token& token) {
    switch (token.kind) {
    case Kind::end:
        return "end of file";
    case Kind::string:
        return "string \"" + token.text + "\"";
    default:
        return "\"" + token.text + "\"";
    }
}

std::string title(const Group& group) {
    return group.names.empty() ? group.type + " ()" : group.type + " (\"" + group.names.front() + "\")";
}

bool is(const Token& token, char letter) {
    return token.kind == Kind::punctuation && token.text[0] == letter;
}

class Parser {
public:
    Parser(const std::string& text, const std::string& origin) : lexer_(text, origin) {}

    Group library() {
        Token first = lexer_.next();
        if (first.kind == Kind::end) lexer_.fail(first.line, "no library group");
        if (is(first, '}')) lexer_.fail(first.line, "unbalanced \"}\"");
        if (first.kind != Kind::word || first.text != "library")
            lexer_.fail(first.line, "expected library group, found " + describe(first));

        Group library;
        library.type = first.text;
        library.line = first.line;
        expect('(', first);
        library.names = arguments(first);
        Token brace = lexer_.next();
        if (!is(brace, '{')) lexer_.fail(brace.line, "expected \"{\" after library (...), found " + describe(brace));
        body(library);

        Token rest = lexer_.next();
        if (is(rest, '}')) lexer_.fail(rest.line, "unbalanced \"}\"");
        if (rest.kind != Kind::end) lexer_.fail(rest.line, "unexpected " + describe(rest) + " after the library group");
        return library;
    }

private:
    void expect(char letter, const Token& after) {
        Token token = lexer_.next();
        if (!is(token, letter))
            lexer_.fail(token.line, std::string("expected \"") + letter + "\" after \"" + after.text + "\", found " +
                                        describe(token));
    }

    // Read the arguments after an opening parenthesis up to the closing one
    std::vector<std::string> arguments(const Token& name) {
        std::vector<std::string> values;
        Token token = lexer_.next();
        if (is(token, ')')) return values;
        while (true) {
            if (token.kind != Kind::word && token.kind != Kind::string)
                lexer_.fail(token.line, "unexpected " + describe(token) + " in the arguments of " + name.text);
            values.push_back(std::move(token.text));
            token = lexer_.next();
            if (is(token, ')')) return values;
            if (!is(token, ','))
                lexer_.fail(token.line, "unexpected " + describe(token) + " in the arguments of " + name.text);
            token = lexer_.next();
        }
    }

    // Read statements up to the group's closing brace
    void body(Group& group) {
        while (true) {
            Token name = lexer_.next();
            if (is(name, '}')) return;
            if (name.kind == Kind::end)
                lexer_.fail(group.line, title(group) + " is not closed before end of file");
            if (name.kind != Kind::word) lexer_.fail(name.line, "unexpected " + describe(name));

            Token token = lexer_.next();
            if (is(token, ':')) {
                Token value = lexer_.next();
                if (value.kind != Kind::word && value.kind != Kind::string)
                    lexer_.fail(value.line, "unexpected " + describe(value) + " as the value of " + name.text);
                semicolon(name);
                group.simple[name.text] = std::move(value.text);
            } else if (is(token, '(')) {
                std::vector<std::string> values = arguments(name);
                Token after = lexer_.next();
                if (is(after, '{')) {
                    Group& child = group.groups.emplace_back();
                    child.type = std::move(name.text);
                    child.names = std::move(values);
                    child.line = name.line;
                    body(child);
                } else if (is(after, ';')) {
                    group.complex.emplace_back(std::move(name.text), std::move(values));
                } else {
                    lexer_.fail(name.line, "missing \";\" after attribute " + name.text);
                }
            } else {
                lexer_.fail(token.line, "unexpected " + describe(token) + " after " + name.text);
            }
        }
    }

    void semicolon(const Token& name) {
        Token token = lexer_.next();
        if (!is(token, ';')) lexer_.fail(name.line, "missing \";\" after attribute " + name.text);
    }

    Lexer lexer_;
};

// Read one quoted list such as "0.01, 0.02, 0.05"
std::vector<double> numbers(const std::string& list, const Group& table, const std::string& what) {
    std::vector<double> values;
    size_t begin = 0;
    while (true) {
        size_t comma = list.find(',', begin);
        size_t end = comma == std::string::npos ? list.size() : comma;
        size_t first = begin;
        size_t last = end;
        while (first < last && (is_space(list[first]) || list[first] == '\n')) ++first;
        while (last > first && (is_space(list[last - 1]) || list[last - 1] == '\n')) --last;
        if (first < last && list[first] == '+') ++first;

        double value = 0;
        auto [stop, status] = std::from_chars(list.data() + first, list.data() + last, value);
        if (first == last || status != std::errc() || stop != list.data() + last || !std::isfinite(value))
            throw Error(table.type + " at line " + std::to_string(table.line) + ": " + what + " entry \"" +
                        list.substr(first, last - first) + "\" is not a number");
        values.push_back(value);

        if (comma == std::string::npos) return values;
        begin = comma + 1;
    }
}

// Take the single quoted list of index_1 or index_2
std::vector<double> index(const Group& table, const std::string& name) {
    const std::vector<std::string>* list = table.attribute(name);
    if (!list) return {};
    if (list->size() != 1)
        throw Error(table.type + " at line " + std::to_string(table.line) + ": " + name +
                    " must be one quoted list, found " + std::to_string(list->size()) + " arguments");
    return numbers(list->front(), table, name);
}

}  // namespace

const Group* Group::child(const std::string& type, const std::string& name) const {
    for (const Group& group : groups)
        if (group.type == type && !group.names.empty() && group.names.front() == name) return &group;
    return nullptr;
}

std::vector<const Group*> Group::children(const std::string& type) const {
    std::vector<const Group*> found;
    for (const Group& group : groups)
        if (group.type == type) found.push_back(&group);
    return found;
}

const std::vector<std::string>* Group::attribute(const std::string& name) const {
    for (const auto& [key, values] : complex)
        if (key == name) return &values;
    return nullptr;
}

Group parse_liberty(const std::string& text, const std::string& origin) {
    return Parser(text, origin).library();
}

Group read_liberty(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw Error(path + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad()) throw Error(path + ": cannot read");
    return parse_liberty(text.str(), path);
}

Table read_table(const Group& table) {
    const std::string where = table.type + " at line " + std::to_string(table.line) + ": ";
    Table result;
    result.index_1 = index(table, "index_1");
    result.index_2 = index(table, "index_2");
    if (table.attribute("index_3")) throw Error(where + "index_3 is not supported");
    if (!result.index_2.empty() && result.index_1.empty()) throw Error(where + "index_2 without index_1");

    const std::vector<std::string>* rows = table.attribute("values");
    if (!rows) throw Error(where + "no values");

    // Lay a one-dimensional or scalar table out as a single row
    bool flat = result.index_2.empty();
    size_t row_count = flat ? 1 : result.index_1.size();
    size_t row_size = flat ? std::max<size_t>(result.index_1.size(), 1) : result.index_2.size();
    if (rows->size() != row_count)
        throw Error(where + "values has " + std::to_string(rows->size()) + " rows, expected " +
                    std::to_string(row_count));
    for (size_t row = 0; row < rows->size(); ++row) {
        std::vector<double> values = numbers((*rows)[row], table, "values");
        if (values.size() != row_size)
            throw Error(where + "values row " + std::to_string(row + 1) + " has " + std::to_string(values.size()) +
                        " numbers, expected " + std::to_string(row_size));
        result.values.push_back(std::move(values));
    }
    return result;
}

Table kit_grid(const Group& library, const std::string& cell, const std::string& pin) {
    const Group* cell_group = library.child("cell", cell);
    if (!cell_group) throw Error("no cell " + cell + " in the library");
    const Group* pin_group = cell_group->child("pin", pin);
    if (!pin_group) throw Error("cell " + cell + " has no pin " + pin);

    for (const Group* timing : pin_group->children("timing")) {
        std::vector<const Group*> rise = timing->children("cell_rise");
        if (rise.empty()) continue;
        Table table = read_table(*rise.front());
        if (table.index_2.empty())
            throw Error("cell_rise at line " + std::to_string(rise.front()->line) + " of " + cell + " pin " + pin +
                        " has no index_2");
        return table;
    }
    throw Error("pin " + pin + " of cell " + cell + " has no timing group with a cell_rise table");
}

}  // namespace tavel::lib
