// Corners of a cell's sizing range
#include "layout/widths.h"

#include <algorithm>
#include <cstdio>

#include "core/error.h"
#include "netlist/cdl.h"

namespace tavel {

std::vector<WidthCorner> width_corners(const Subckt& subckt, const CellConfig& config) {
    if (config.sizing_groups.empty()) throw Error(config.file + ": " + subckt.name + " has no sizing group");
    GroupWidths committed, least, largest;
    for (const auto& group : config.sizing_groups) {
        const Device* first = nullptr;
        for (const auto& name : group.devices) {
            auto device = std::find_if(subckt.devices.begin(), subckt.devices.end(),
                                       [&](const Device& d) { return d.name == name; });
            if (device == subckt.devices.end())
                throw Error(config.file + ": sizing group " + group.name + " names " + name + ", which " +
                            subckt.name + " does not hold");
            if (!first) {
                first = &*device;
                continue;
            }
            if (device->polarity != first->polarity)
                throw Error(config.file + ": sizing group " + group.name + " mixes nfet and pfet (" + first->name +
                            ", " + name + ")");
            if (device->width_nm != first->width_nm)
                throw Error(config.file + ": sizing group " + group.name + " holds " + first->name + " and " + name +
                            " at different widths");
        }
        if (!first) throw Error(config.file + ": sizing group " + group.name + " has no device");
        const FingerRanges& ranges = finger_ranges(first->polarity);
        committed[group.name] = first->width_nm;
        least[group.name] = ranges.one_low;
        largest[group.name] = ranges.one_high;
    }

    std::vector<WidthCorner> corners{{"committed", committed}};
    for (const auto& group : config.sizing_groups) {
        for (bool large : {false, true}) {
            WidthCorner corner{group.name + (large ? " largest" : " least"), committed};
            corner.widths[group.name] = large ? largest[group.name] : least[group.name];
            corners.push_back(corner);
        }
    }
    corners.push_back({"all least", least});
    corners.push_back({"all largest", largest});
    return corners;
}

std::string describe_widths(const GroupWidths& widths, const GroupWidths& committed) {
    std::string text;
    for (const auto& [group, width] : widths) {
        auto found = committed.find(group);
        if (found != committed.end() && found->second == width) continue;
        char um[32];
        std::snprintf(um, sizeof um, "%.2f", width / 1000.0);
        text += (text.empty() ? "" : ", ") + group + " " + um;
    }
    return text.empty() ? "as committed" : text;
}

}  // namespace tavel
