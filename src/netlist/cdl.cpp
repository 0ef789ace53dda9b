// CDL reader
#include "netlist/cdl.h"

#include "core/error.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

namespace tavel {

namespace {

constexpr int kLengthNm = 150;
constexpr int kWidthGridNm = 10;

struct Statement {
    int line = 0;
    std::string text;
};

constexpr FingerRanges kNfetRanges{420, 650, 840, 1300};
constexpr FingerRanges kPfetRanges{420, 1000, 1010, 2000};

[[noreturn]] void fail(const std::string& file, int line, const std::string& message) {
    throw Error(file + ":" + std::to_string(line) + ": " + message);
}

std::string lower(std::string text) {
    for (char& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

std::string trim(const std::string& text) {
    size_t begin = 0;
    size_t end = text.size();
    while (begin < end && std::isspace(static_cast<unsigned char>(text[begin]))) ++begin;
    while (end > begin && std::isspace(static_cast<unsigned char>(text[end - 1]))) --end;
    return text.substr(begin, end - begin);
}

// Print 660 nm as 0.66 and 655 nm as 0.655
std::string format_um(int nm) {
    std::ostringstream out;
    out.setf(std::ios::fixed);
    out.precision(3);
    out << nm / 1000.0;
    std::string text = out.str();
    while (text.size() > 1 && text.back() == '0' && text[text.size() - 3] != '.') text.pop_back();
    return text;
}

// Join '+' lines onto the statement they continue
std::vector<Statement> join_lines(const std::string& text, const std::string& file) {
    std::vector<Statement> statements;
    std::istringstream in(text);
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        std::string line = trim(raw);
        if (line.empty() || line[0] == '*') continue;
        if (line[0] == '+') {
            if (statements.empty()) fail(file, number, "continuation line with nothing to continue");
            statements.back().text += " " + line.substr(1);
            continue;
        }
        statements.push_back({number, line});
    }
    return statements;
}

// Split on blanks, keeping "w = 0.42" together as one field
std::vector<std::string> split_fields(const std::string& text) {
    std::string packed;
    for (size_t index = 0; index < text.size(); ++index) {
        char letter = text[index];
        if (letter == '=') {
            while (!packed.empty() && std::isspace(static_cast<unsigned char>(packed.back()))) packed.pop_back();
            packed += letter;
            while (index + 1 < text.size() && std::isspace(static_cast<unsigned char>(text[index + 1]))) ++index;
            continue;
        }
        packed += letter;
    }
    std::vector<std::string> fields;
    std::istringstream in(packed);
    std::string field;
    while (in >> field) fields.push_back(field);
    return fields;
}

// Read a length in um, plain or with a trailing u
bool parse_um(std::string text, double& value) {
    if (!text.empty() && (text.back() == 'u' || text.back() == 'U')) text.pop_back();
    if (text.empty()) return false;
    const char* end = text.data() + text.size();
    auto result = std::from_chars(text.data(), end, value);
    if (result.ec != std::errc() || result.ptr != end) return false;
    return std::isfinite(value) && value > 0.0 && value < 1.0e6;
}

bool parse_number(const std::string& text, double& value) {
    const char* end = text.data() + text.size();
    auto result = std::from_chars(text.data(), end, value);
    return !text.empty() && result.ec == std::errc() && result.ptr == end;
}

Device parse_device(const std::vector<std::string>& fields, const std::string& file, int line) {
    Device device;
    device.name = fields[0];
    device.file = file;
    device.line = line;

    // Check the fixed fields
    size_t positional = 0;
    while (positional < fields.size() && fields[positional].find('=') == std::string::npos) ++positional;
    if (positional < 6)
        fail(file, line, "too few fields for " + device.name + ", expected NAME DRAIN GATE SOURCE BULK MODEL");
    if (positional > 6)
        fail(file, line, device.name + ": extra field " + fields[6] + " where key=value was expected");
    device.drain = fields[1];
    device.gate = fields[2];
    device.source = fields[3];
    device.bulk = fields[4];

    // Identify the model
    std::string model = lower(fields[5]);
    if (model == kNfetModel) {
        device.polarity = Polarity::N;
    } else if (model == kPfetModel) {
        device.polarity = Polarity::P;
    } else {
        fail(file, line, device.name + ": unknown device model " + fields[5] + " (the template draws only " +
                             kNfetModel + " and " + kPfetModel + ")");
    }
    device.model = model;
    const bool nfet = device.polarity == Polarity::N;
    const std::string polarity = nfet ? "nfet" : "pfet";

    // Collect the parameters
    std::map<std::string, std::string> parameters;
    for (size_t index = 6; index < fields.size(); ++index) {
        const std::string& field = fields[index];
        size_t equals = field.find('=');
        if (equals == std::string::npos) fail(file, line, device.name + ": field " + field + " is not key=value");
        std::string key = lower(field.substr(0, equals));
        std::string value = field.substr(equals + 1);
        if (key.empty() || value.empty() || value.find('=') != std::string::npos)
            fail(file, line, device.name + ": cannot read parameter " + field);
        if (key != "w" && key != "l" && key != "m" && key != "mult" && key != "sa" && key != "sb" &&
            key != "sd" && key != "area" && key != "perim" && key != "topography")
            fail(file, line, device.name + ": unknown parameter " + key);
        if (!parameters.emplace(key, value).second)
            fail(file, line, device.name + ": parameter " + key + " given twice");
    }

    // Refuse multipliers
    for (const char* key : {"m", "mult"}) {
        auto found = parameters.find(key);
        if (found == parameters.end()) continue;
        double count = 0.0;
        if (!parse_number(found->second, count) || count != 1.0)
            fail(file, line, device.name + ": " + key + "=" + found->second +
                                 " is not supported, write each device on its own line");
    }

    // Read W and L
    double width_um = 0.0;
    double length_um = 0.0;
    for (const char* key : {"w", "l"}) {
        auto found = parameters.find(key);
        if (found == parameters.end()) fail(file, line, device.name + ": " + key + " is missing");
        double& value = key[0] == 'w' ? width_um : length_um;
        if (!parse_um(found->second, value))
            fail(file, line, device.name + ": " + key + "=" + found->second + " is not a length in um");
    }
    device.width_nm = static_cast<int>(std::lround(width_um * 1000.0));
    device.length_nm = static_cast<int>(std::lround(length_um * 1000.0));
    if (device.length_nm != kLengthNm)
        fail(file, line, device.name + ": L " + format_um(device.length_nm) + " um is not the template's " +
                             format_um(kLengthNm) + " um");

    // Check the well tie
    const char* well = nfet ? "VNB" : "VPB";
    if (device.bulk != well)
        fail(file, line, device.name + ": " + polarity + " bulk " + device.bulk + " must be " + well +
                             " because the template has no other well");

    // Fit the width to the template
    if (device.width_nm % kWidthGridNm != 0)
        fail(file, line, device.name + ": width " + format_um(device.width_nm) + " um is off the 10 nm grid");
    try {
        device.fingers = finger_count(device.polarity, device.width_nm, device.name);
    } catch (const Error& error) {
        fail(file, line, error.what());
    }
    return device;
}

}  // namespace

const Subckt& Netlist::find(const std::string& name) const {
    for (const Subckt& subckt : subckts)
        if (subckt.name == name) return subckt;
    std::string where = subckts.empty() ? "" : " in " + subckts.front().file;
    throw Error("subckt " + name + " not found" + where);
}

const FingerRanges& finger_ranges(Polarity polarity) { return polarity == Polarity::N ? kNfetRanges : kPfetRanges; }

int finger_count(Polarity polarity, int width_nm, const std::string& device_name) {
    const FingerRanges& ranges = polarity == Polarity::N ? kNfetRanges : kPfetRanges;
    if (width_nm >= ranges.one_low && width_nm <= ranges.one_high) return 1;
    if (width_nm >= ranges.two_low && width_nm <= ranges.two_high) return 2;
    throw Error(device_name + ": " + (polarity == Polarity::N ? "nfet" : "pfet") + " width " +
                format_um(width_nm) + " um is outside the template's finger ranges (" +
                format_um(ranges.one_low) + " to " + format_um(ranges.one_high) + " um on one finger, " +
                format_um(ranges.two_low) + " to " + format_um(ranges.two_high) + " um on two)");
}

Netlist parse_cdl(const std::string& text, const std::string& file_name) {
    Netlist netlist;
    Subckt current;
    bool open = false;

    for (const Statement& statement : join_lines(text, file_name)) {
        std::vector<std::string> fields = split_fields(statement.text);
        const int line = statement.line;
        std::string keyword = lower(fields[0]);

        // Open a subckt
        if (keyword == ".subckt") {
            if (open) fail(file_name, line, "nested .SUBCKT inside " + current.name + " (line " +
                                                std::to_string(current.line) + ")");
            if (fields.size() < 2) fail(file_name, line, "too few fields, .SUBCKT needs a name");
            for (const Subckt& done : netlist.subckts)
                if (lower(done.name) == lower(fields[1]))
                    fail(file_name, line, "duplicate subckt " + fields[1] + " (first at line " +
                                              std::to_string(done.line) + ")");
            current = Subckt();
            current.name = fields[1];
            current.file = file_name;
            current.line = line;
            for (size_t index = 2; index < fields.size(); ++index) {
                const std::string& port = fields[index];
                if (port.find('=') != std::string::npos)
                    fail(file_name, line, "subckt parameter " + port + " is not supported");
                for (const std::string& earlier : current.ports)
                    if (earlier == port) fail(file_name, line, "port " + port + " listed twice");
                current.ports.push_back(port);
            }
            open = true;
            continue;
        }

        // Close it
        if (keyword == ".ends") {
            if (!open) fail(file_name, line, ".ENDS without .SUBCKT");
            if (fields.size() > 2) fail(file_name, line, "cannot read .ENDS line: " + statement.text);
            if (fields.size() == 2 && lower(fields[1]) != lower(current.name))
                fail(file_name, line, ".ENDS " + fields[1] + " does not close .SUBCKT " + current.name);
            netlist.subckts.push_back(std::move(current));
            current = Subckt();
            open = false;
            continue;
        }

        // Read a device
        if (keyword[0] == 'm' || keyword[0] == 'x') {
            if (!open) fail(file_name, line, "device " + fields[0] + " outside .SUBCKT");
            Device device = parse_device(fields, file_name, line);
            for (const Device& earlier : current.devices)
                if (lower(earlier.name) == lower(device.name))
                    fail(file_name, line, "duplicate device " + device.name + " (first at line " +
                                              std::to_string(earlier.line) + ")");
            current.devices.push_back(std::move(device));
            continue;
        }

        fail(file_name, line, "cannot read line, expected .SUBCKT, .ENDS or an M or X device: " + statement.text);
    }

    if (open) fail(file_name, current.line, ".SUBCKT " + current.name + " has no .ENDS");
    return netlist;
}

Netlist read_cdl(const std::string& path) {
    std::error_code status;
    if (std::filesystem::is_directory(path, status)) throw Error(path + ": cannot open");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path + ": cannot open");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw Error(path + ": cannot open");
    return parse_cdl(text.str(), path);
}

}  // namespace tavel
