// Cell configuration
#include "netlist/cell_config.h"

#include "core/error.h"

#include <toml++/toml.hpp>

#include <climits>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <set>
#include <sstream>

namespace tavel {

namespace {

std::string type_name(const toml::node& node) {
    std::ostringstream out;
    out << node.type();
    return out.str();
}

class Reader {
public:
    explicit Reader(std::string file) : file_(std::move(file)) {}

    [[noreturn]] void fail(const toml::source_region& where, const std::string& message) const {
        if (where.begin.line > 0) throw Error(file_ + ":" + std::to_string(where.begin.line) + ": " + message);
        throw Error(file_ + ": " + message);
    }

    [[noreturn]] void fail(const std::string& message) const { throw Error(file_ + ": " + message); }

    // Refuse any key outside the allowed set. toml++ keeps keys sorted, so
    // the first unknown key in the file is found by its line.
    void check_keys(const toml::table& table, std::initializer_list<const char*> allowed,
                    const std::string& prefix) const {
        const toml::key* first = nullptr;
        for (auto&& [key, node] : table) {
            bool known = false;
            for (const char* name : allowed) known = known || key.str() == name;
            if (!known && (!first || key.source().begin.line < first->source().begin.line)) first = &key;
        }
        if (first) fail(first->source(), "unknown key " + prefix + std::string(first->str()));
    }

    std::string string(const toml::node& node, const std::string& key) const {
        const auto* value = node.as_string();
        if (!value) fail(node.source(), key + " must be a string, found " + type_name(node));
        if (value->get().empty()) fail(node.source(), key + " is empty");
        return value->get();
    }

    const toml::table& table(const toml::node& node, const std::string& key) const {
        const auto* value = node.as_table();
        if (!value) fail(node.source(), key + " must be a table, found " + type_name(node));
        return *value;
    }

    const toml::array& array(const toml::node& node, const std::string& key) const {
        const auto* value = node.as_array();
        if (!value) fail(node.source(), key + " must be an array, found " + type_name(node));
        return *value;
    }

    long long integer(const toml::node& node, const std::string& key) const {
        const auto* value = node.as_integer();
        if (!value) fail(node.source(), key + " must be an integer, found " + type_name(node));
        return value->get();
    }

    double number(const toml::node& node, const std::string& key) const {
        if (const auto* value = node.as_integer()) return static_cast<double>(value->get());
        const auto* value = node.as_floating_point();
        if (!value) fail(node.source(), key + " must be a number, found " + type_name(node));
        return value->get();
    }

    bool boolean(const toml::node& node, const std::string& key) const {
        const auto* value = node.as_boolean();
        if (!value) fail(node.source(), key + " must be true or false, found " + type_name(node));
        return value->get();
    }

private:
    std::string file_;
};

void read_pins(const Reader& reader, const toml::node& node, CellConfig& config) {
    const toml::table& pins = reader.table(node, "pins");
    if (pins.empty()) reader.fail(node.source(), "pins is empty");
    for (auto&& [key, value] : pins) {
        std::string name(key.str());
        std::string direction = reader.string(value, "pins." + name);
        if (direction != "input" && direction != "output")
            reader.fail(value.source(), "pins." + name + " must be input or output, found " + direction);
        config.pins[name] = direction;
    }
}

// CP-SAT work far past any cell of the library, which keeps a typo from
// turning a placement into an hours-long run
constexpr double kMostDeterministicTime = 10000.0;

void read_generator(const Reader& reader, const toml::node& node, GeneratorLimits& limits) {
    const toml::table& generator = reader.table(node, "generator");
    reader.check_keys(generator,
                      {"placement_deterministic_time", "routing_candidates", "routing_rounds", "routing_rlimit",
                       "routing_met1_target", "routing_wire_target", "extra_sites", "allow_met1", "break_column",
                       "narrow_signal"},
                      "generator.");
    auto required = [&](const char* key) -> const toml::node& {
        const toml::node* value = generator.get(key);
        if (!value) reader.fail(generator.source(), std::string("generator.") + key + " is missing");
        return *value;
    };

    // Read the placement limit
    const toml::node& time_node = required("placement_deterministic_time");
    double time = reader.number(time_node, "generator.placement_deterministic_time");
    if (!std::isfinite(time) || time <= 0.0 || time > kMostDeterministicTime)
        reader.fail(time_node.source(), "generator.placement_deterministic_time must be above 0 and at most " +
                                             std::to_string((int)kMostDeterministicTime));
    limits.placement_deterministic_time = time;

    // Read the routing counts
    auto count = [&](const char* key, long long low, long long high) {
        const toml::node& value = required(key);
        long long number = reader.integer(value, std::string("generator.") + key);
        if (number < low || number > high)
            reader.fail(value.source(), std::string("generator.") + key + " must be " + std::to_string(low) +
                                            " to " + std::to_string(high) + ", found " + std::to_string(number));
        return number;
    };
    limits.routing_candidates = static_cast<int>(count("routing_candidates", 1, 1000));
    limits.routing_rounds = static_cast<int>(count("routing_rounds", 1, 10000));

    // z3 takes the resource limit as an unsigned int
    limits.routing_rlimit = count("routing_rlimit", 1, UINT_MAX);
    limits.routing_met1_target = static_cast<int>(count("routing_met1_target", 0, 100000));
    limits.routing_wire_target = static_cast<int>(count("routing_wire_target", 0, 100000));

    // Read the attempt
    limits.extra_sites = static_cast<int>(count("extra_sites", 0, 100));
    limits.allow_met1 = reader.boolean(required("allow_met1"), "generator.allow_met1");

    // Read the pitch choices of the attempt
    limits.break_column = reader.boolean(required("break_column"), "generator.break_column");
    const toml::node& signal = required("narrow_signal");
    limits.narrow_signal = reader.boolean(signal, "generator.narrow_signal");

    // A narrow signal contact sits 45 nm from both poly contacts and may only leave through met1
    if (limits.narrow_signal && !limits.allow_met1)
        reader.fail(signal.source(), "generator.narrow_signal needs allow_met1, because the contact's li1 may "
                                     "have no way past both poly contacts");
}

// Read [[sizing_group]] or [[placement_group]]: named lists of devices, each device in one group
std::vector<SizingGroup> read_groups(const Reader& reader, const toml::node& node, const std::string& table_name,
                                     const std::string& taken) {
    const toml::array& groups = reader.array(node, table_name);
    std::vector<SizingGroup> result;
    std::set<std::string> names;
    std::set<std::string> listed;
    for (size_t index = 0; index < groups.size(); ++index) {
        const std::string key = table_name + "[" + std::to_string(index) + "]";
        const toml::table& table = reader.table(groups[index], key);
        reader.check_keys(table, {"name", "devices"}, key + ".");

        // Name the group
        const toml::node* name = table.get("name");
        if (!name) reader.fail(table.source(), key + ".name is missing");
        SizingGroup group;
        group.name = reader.string(*name, key + ".name");
        if (!names.insert(group.name).second)
            reader.fail(name->source(), key + ".name " + group.name + " is used twice");

        // List its devices
        const toml::node* devices = table.get("devices");
        if (!devices) reader.fail(table.source(), key + ".devices is missing");
        const toml::array& list = reader.array(*devices, key + ".devices");
        if (list.empty()) reader.fail(devices->source(), key + ".devices is empty");
        for (const toml::node& device : list) {
            std::string device_name = reader.string(device, key + ".devices");
            if (!listed.insert(device_name).second)
                reader.fail(device.source(), key + ".devices names " + device_name + ", which is already " + taken);
            group.devices.push_back(device_name);
        }
        result.push_back(std::move(group));
    }
    return result;
}

}  // namespace

CellConfig read_cell_config(const std::string& path) {
    Reader reader(path);

    // Load the text
    std::error_code status;
    if (std::filesystem::is_directory(path, status)) throw Error(path + ": cannot open");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path + ": cannot open");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw Error(path + ": cannot open");

    toml::table root;
    try {
        root = toml::parse(text.str(), path);
    } catch (const toml::parse_error& error) {
        reader.fail(error.source(), std::string(error.description()));
    }

    CellConfig config;
    config.file = path;
    reader.check_keys(root, {"cell", "peer", "pins", "generator", "sizing_group", "placement_group"}, "");

    // Read the required keys
    const toml::node* cell = root.get("cell");
    if (!cell) reader.fail("cell is missing");
    config.cell = reader.string(*cell, "cell");
    const toml::node* pins = root.get("pins");
    if (!pins) reader.fail("pins is missing");
    read_pins(reader, *pins, config);
    const toml::node* generator = root.get("generator");
    if (!generator) reader.fail("generator is missing");
    read_generator(reader, *generator, config.limits);

    // Read the optional ones
    if (const toml::node* peer = root.get("peer")) config.peer = reader.string(*peer, "peer");
    if (const toml::node* groups = root.get("sizing_group"))
        config.sizing_groups = read_groups(reader, *groups, "sizing_group", "sized");
    if (const toml::node* groups = root.get("placement_group"))
        config.placement_groups = read_groups(reader, *groups, "placement_group", "placed");
    return config;
}

}  // namespace tavel
