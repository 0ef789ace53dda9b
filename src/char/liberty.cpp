// Liberty writing
#include "char/liberty.h"

#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "core/error.h"

namespace tavel::lib {

namespace {

std::string number(double value, const std::string& what) {
    if (!std::isfinite(value)) throw Error("liberty: " + what + " is not finite");
    char text[64];
    std::snprintf(text, sizeof text, "%.10f", value);
    return text;
}

std::string list(const std::vector<double>& values, const std::string& what) {
    std::string text;
    for (size_t k = 0; k < values.size(); ++k) text += (k ? ", " : "") + number(values[k], what);
    return text;
}

// Name a template by its size, so that readers which hold a table to its
// template's size (ABC among them) accept every table
std::string sized(const std::string& kind, const Table& data) {
    return kind + "_" + std::to_string(data.index_1.size()) + "x" + std::to_string(data.index_2.size());
}

// A one-dimensional table over index_1 alone
void line_table(std::ostringstream& out, const std::string& indent, const std::string& type, const std::string& kind,
                const Table& data, const std::string& what) {
    if (data.index_1.empty() || !data.index_2.empty() || data.values.size() != 1 ||
        data.values[0].size() != data.index_1.size())
        throw Error("liberty: " + what + " " + type + " does not fill its index");
    out << indent << type << " (\"" << kind << "_" << data.index_1.size() << "\") {\n";
    out << indent << "    index_1(\"" << list(data.index_1, what) << "\");\n";
    out << indent << "    values(\"" << list(data.values[0], what) << "\");\n";
    out << indent << "}\n";
}

void table(std::ostringstream& out, const std::string& indent, const std::string& type, const std::string& kind,
           const Table& data, const std::string& what) {
    if (data.index_1.empty() || data.index_2.empty() || data.values.size() != data.index_1.size())
        throw Error("liberty: " + what + " " + type + " does not fill its indices");
    out << indent << type << " (\"" << sized(kind, data) << "\") {\n";
    out << indent << "    index_1(\"" << list(data.index_1, what) << "\");\n";
    out << indent << "    index_2(\"" << list(data.index_2, what) << "\");\n";
    out << indent << "    values(";
    for (size_t row = 0; row < data.values.size(); ++row) {
        if (data.values[row].size() != data.index_2.size())
            throw Error("liberty: " + what + " " + type + " row " + std::to_string(row) + " has " +
                        std::to_string(data.values[row].size()) + " values for " +
                        std::to_string(data.index_2.size()) + " loads");
        out << (row ? ", \\\n" + indent + "        " : "") << "\"" << list(data.values[row], what) << "\"";
    }
    out << ");\n" << indent << "}\n";
}

}  // namespace

std::string write_liberty(const Corner& corner, const std::vector<Cell>& cells) {
    std::ostringstream out;
    const std::string condition = corner.name;

    // Write the header in the kit's units and thresholds
    out << "/* " << corner.note << " */\n";
    out << "library (\"" << corner.library << "\") {\n";
    out << "    technology (\"cmos\");\n";
    out << "    delay_model : \"table_lookup\";\n";
    out << "    time_unit : \"1ns\";\n";
    out << "    voltage_unit : \"1V\";\n";
    out << "    current_unit : \"1mA\";\n";
    out << "    leakage_power_unit : \"1nW\";\n";
    out << "    pulling_resistance_unit : \"1kohm\";\n";
    out << "    capacitive_load_unit (1.0000000000, \"pf\");\n";
    out << "    default_max_transition : 1.5000000000;\n";
    out << "    input_threshold_pct_rise : 50.0000000000;\n";
    out << "    input_threshold_pct_fall : 50.0000000000;\n";
    out << "    output_threshold_pct_rise : 50.0000000000;\n";
    out << "    output_threshold_pct_fall : 50.0000000000;\n";
    out << "    slew_lower_threshold_pct_rise : 20.0000000000;\n";
    out << "    slew_lower_threshold_pct_fall : 20.0000000000;\n";
    out << "    slew_upper_threshold_pct_rise : 80.0000000000;\n";
    out << "    slew_upper_threshold_pct_fall : 80.0000000000;\n";
    out << "    slew_derate_from_library : 1.0000000000;\n";
    out << "    nom_process : 1.0000000000;\n";
    out << "    nom_voltage : " << number(corner.voltage, "voltage") << ";\n";
    out << "    nom_temperature : " << number(corner.temperature, "temperature") << ";\n";
    out << "    default_operating_conditions : \"" << condition << "\";\n";
    out << "    operating_conditions (\"" << condition << "\") {\n";
    out << "        voltage : " << number(corner.voltage, "voltage") << ";\n";
    out << "        process : 1.0000000000;\n";
    out << "        temperature : " << number(corner.temperature, "temperature") << ";\n";
    out << "        tree_type : \"balanced_tree\";\n";
    out << "    }\n";
    out << "    voltage_map (\"VPWR\", " << number(corner.voltage, "voltage") << ");\n";
    out << "    voltage_map (\"VPB\", " << number(corner.voltage, "voltage") << ");\n";
    out << "    voltage_map (\"VGND\", 0.0000000000);\n";
    out << "    voltage_map (\"VNB\", 0.0000000000);\n";

    // Declare a template of each table size; each table carries its own indices
    std::set<std::pair<size_t, size_t>> sizes;
    for (const Cell& cell : cells)
        for (const OutputPin& pin : cell.outputs) {
            for (const TimingArc& arc : pin.timing)
                for (const Table* data : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition})
                    sizes.insert({data->index_1.size(), data->index_2.size()});
            for (const PowerArc& arc : pin.power)
                for (const Table* data : {&arc.rise_power, &arc.fall_power})
                    sizes.insert({data->index_1.size(), data->index_2.size()});
        }
    std::set<std::pair<size_t, size_t>> constraint_sizes;
    std::set<size_t> pulse_sizes;
    for (const Cell& cell : cells)
        for (const InputPin& pin : cell.inputs) {
            for (const Constraint& constraint : pin.constraints)
                for (const Table* data : {&constraint.rise, &constraint.fall})
                    constraint_sizes.insert({data->index_1.size(), data->index_2.size()});
            for (const PulseWidth& pulse : pin.pulse_widths) pulse_sizes.insert(pulse.width.index_1.size());
        }
    auto counting = [](size_t count) {
        std::string text;
        for (size_t k = 1; k <= count; ++k) text += (k > 1 ? ", " : "") + std::to_string(k);
        return text;
    };
    for (auto [first, second] : sizes) {
        Table shape;
        shape.index_1.resize(first);
        shape.index_2.resize(second);
        out << "    lu_table_template (\"" << sized("delay_template", shape) << "\") {\n"
            << "        variable_1 : \"input_net_transition\";\n"
            << "        variable_2 : \"total_output_net_capacitance\";\n"
            << "        index_1(\"" << counting(first) << "\");\n"
            << "        index_2(\"" << counting(second) << "\");\n"
            << "    }\n";
        out << "    power_lut_template (\"" << sized("power_template", shape) << "\") {\n"
            << "        variable_1 : \"input_transition_time\";\n"
            << "        variable_2 : \"total_output_net_capacitance\";\n"
            << "        index_1(\"" << counting(first) << "\");\n"
            << "        index_2(\"" << counting(second) << "\");\n"
            << "    }\n";
    }

    for (auto [first, second] : constraint_sizes) {
        Table shape;
        shape.index_1.resize(first);
        shape.index_2.resize(second);
        out << "    lu_table_template (\"" << sized("constraint_template", shape) << "\") {\n"
            << "        variable_1 : \"related_pin_transition\";\n"
            << "        variable_2 : \"constrained_pin_transition\";\n"
            << "        index_1(\"" << counting(first) << "\");\n"
            << "        index_2(\"" << counting(second) << "\");\n"
            << "    }\n";
    }
    for (size_t count : pulse_sizes)
        out << "    lu_table_template (\"pulse_template_" << count << "\") {\n"
            << "        variable_1 : \"related_pin_transition\";\n"
            << "        index_1(\"" << counting(count) << "\");\n"
            << "    }\n";

    for (const Cell& cell : cells) {
        if (cell.inputs.empty() || cell.outputs.empty()) throw Error("liberty: cell " + cell.name + " has no pins");
        const std::string indent = "        ";
        out << "    cell (\"" << cell.name << "\") {\n";
        out << indent << "area : " << number(cell.area, cell.name + " area") << ";\n";

        // Leakage per state and its mean
        double total = 0;
        for (const Leakage& state : cell.leakage) {
            out << indent << "leakage_power () {\n";
            out << indent << "    value : " << number(state.nanowatts, cell.name + " leakage") << ";\n";
            out << indent << "    when : \"" << state.when << "\";\n";
            out << indent << "}\n";
            total += state.nanowatts;
        }
        if (!cell.leakage.empty())
            out << indent << "cell_leakage_power : " << number(total / cell.leakage.size(), cell.name + " leakage")
                << ";\n";

        // Latch state
        if (!cell.latch_enable.empty() || !cell.latch_data.empty()) {
            if (cell.latch_enable.empty() || cell.latch_data.empty())
                throw Error("liberty: the latch of " + cell.name + " needs both an enable and a data pin");
            out << indent << "latch (\"IQ\", \"IQ_N\") {\n";
            out << indent << "    enable : \"" << cell.latch_enable << "\";\n";
            out << indent << "    data_in : \"" << cell.latch_data << "\";\n";
            out << indent << "}\n";
        }

        // Supply pins
        out << indent << "pg_pin (\"VGND\") {\n" << indent << "    pg_type : \"primary_ground\";\n"
            << indent << "    voltage_name : \"VGND\";\n" << indent << "}\n";
        out << indent << "pg_pin (\"VNB\") {\n" << indent << "    pg_type : \"pwell\";\n"
            << indent << "    voltage_name : \"VNB\";\n" << indent << "}\n";
        out << indent << "pg_pin (\"VPB\") {\n" << indent << "    pg_type : \"nwell\";\n"
            << indent << "    voltage_name : \"VPB\";\n" << indent << "}\n";
        out << indent << "pg_pin (\"VPWR\") {\n" << indent << "    pg_type : \"primary_power\";\n"
            << indent << "    voltage_name : \"VPWR\";\n" << indent << "}\n";

        for (const InputPin& pin : cell.inputs) {
            const std::string what = cell.name + "/" + pin.name;
            out << indent << "pin (\"" << pin.name << "\") {\n";
            out << indent << "    direction : \"input\";\n";
            if (pin.clock) out << indent << "    clock : \"true\";\n";
            out << indent << "    capacitance : "
                << number((pin.rise_capacitance + pin.fall_capacitance) / 2, what + " capacitance") << ";\n";
            out << indent << "    rise_capacitance : " << number(pin.rise_capacitance, what + " capacitance") << ";\n";
            out << indent << "    fall_capacitance : " << number(pin.fall_capacitance, what + " capacitance") << ";\n";
            out << indent << "    max_transition : 1.5000000000;\n";
            out << indent << "    related_ground_pin : \"VGND\";\n";
            out << indent << "    related_power_pin : \"VPWR\";\n";
            const std::string inner = indent + "        ";
            for (const Constraint& constraint : pin.constraints) {
                const std::string from = what + " " + constraint.type + " to " + constraint.related_pin;
                out << indent << "    timing () {\n";
                out << inner << "related_pin : \"" << constraint.related_pin << "\";\n";
                out << inner << "timing_type : \"" << constraint.type << "\";\n";
                table(out, inner, "rise_constraint", "constraint_template", constraint.rise, from);
                table(out, inner, "fall_constraint", "constraint_template", constraint.fall, from);
                out << indent << "    }\n";
            }
            for (const PulseWidth& pulse : pin.pulse_widths) {
                out << indent << "    timing () {\n";
                out << inner << "related_pin : \"" << pin.name << "\";\n";
                out << inner << "related_output_pin : \"" << pulse.related_output << "\";\n";
                out << inner << "timing_type : \"min_pulse_width\";\n";
                line_table(out, inner, pulse.high ? "rise_constraint" : "fall_constraint", "pulse_template",
                           pulse.width, what + " min_pulse_width");
                out << indent << "    }\n";
            }
            out << indent << "}\n";
        }

        for (const OutputPin& pin : cell.outputs) {
            const std::string what = cell.name + "/" + pin.name;
            if (pin.timing.empty()) throw Error("liberty: " + what + " has no timing");
            out << indent << "pin (\"" << pin.name << "\") {\n";
            out << indent << "    direction : \"output\";\n";
            out << indent << "    function : \"" << pin.function << "\";\n";
            out << indent << "    max_capacitance : " << number(pin.max_capacitance, what + " max_capacitance") << ";\n";
            out << indent << "    related_ground_pin : \"VGND\";\n";
            out << indent << "    related_power_pin : \"VPWR\";\n";
            const std::string inner = indent + "        ";
            for (const PowerArc& arc : pin.power) {
                out << indent << "    internal_power () {\n";
                out << inner << "related_pin : \"" << arc.related_pin << "\";\n";
                table(out, inner, "rise_power", "power_template", arc.rise_power, what + " from " + arc.related_pin);
                table(out, inner, "fall_power", "power_template", arc.fall_power, what + " from " + arc.related_pin);
                out << indent << "    }\n";
            }
            for (const TimingArc& arc : pin.timing) {
                const std::string from = what + " from " + arc.related_pin;
                out << indent << "    timing () {\n";
                out << inner << "related_pin : \"" << arc.related_pin << "\";\n";
                out << inner << "timing_sense : \"" << arc.sense << "\";\n";
                out << inner << "timing_type : \"" << arc.type << "\";\n";
                table(out, inner, "cell_rise", "delay_template", arc.cell_rise, from);
                table(out, inner, "cell_fall", "delay_template", arc.cell_fall, from);
                table(out, inner, "rise_transition", "delay_template", arc.rise_transition, from);
                table(out, inner, "fall_transition", "delay_template", arc.fall_transition, from);
                out << indent << "    }\n";
            }
            out << indent << "}\n";
        }
        out << "    }\n";
    }
    out << "}\n";
    return out.str();
}

}  // namespace tavel::lib
