// Magic .mag writer
#include "layout/mag_writer.h"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

#include "core/error.h"
#include "tech/sky130.h"

namespace tavel {

using route::Layer;
using route::Rect;

namespace {

// Magic keeps one type per point of a plane, so every plane is cut into disjoint
// rectangles here, the first type of a plane's list winning where shapes overlap.
// A type keeps the rectangles of the first plane that lists it. An mcon may sit
// on a licon (Magic stacks the two contacts), so viali only clips locali, as the
// mcon_cut stand-in, and keeps its own shape from the metal1 plane.
const std::vector<std::vector<std::string>> kPlanes = {
    {"ndiffc", "pdiffc", "polycont", "scnmos", "scpmoshvt", "poly", "ndiff", "pdiff"},
    {"ndiffc", "pdiffc", "polycont", "mcon_cut", "locali"},
    {"viali", "metal1"},
    {"nwell"},
    {"pwell"},
};

const std::vector<std::string> kSectionOrder = {
    "nwell", "pwell", "scnmos", "scpmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc",
    "poly", "polycont", "locali", "viali", "metal1"};

int to_magic(int nm) {
    if (nm % 5 != 0) throw Error("layout coordinate " + std::to_string(nm) + " nm is off the 5 nm grid");
    return nm / 5;
}

// Cut the union of typed rectangles into disjoint rectangles per type
std::map<std::string, std::vector<Rect>> resolve_plane(const std::vector<std::string>& order,
                                                       const std::map<std::string, std::vector<Rect>>& shapes) {
    std::set<int> xset, yset;
    for (const auto& type : order) {
        auto found = shapes.find(type);
        if (found == shapes.end()) continue;
        for (const auto& r : found->second) {
            xset.insert(r.x0);
            xset.insert(r.x1);
            yset.insert(r.y0);
            yset.insert(r.y1);
        }
    }
    std::vector<int> xs(xset.begin(), xset.end()), ys(yset.begin(), yset.end());
    std::map<std::string, std::vector<Rect>> result;
    if (xs.size() < 2 || ys.size() < 2) return result;

    // Paint the compressed grid, lowest priority first
    size_t nx = xs.size() - 1, ny = ys.size() - 1;
    std::vector<int> grid(nx * ny, -1);
    auto index = [](const std::vector<int>& v, int value) {
        return static_cast<size_t>(std::lower_bound(v.begin(), v.end(), value) - v.begin());
    };
    for (int t = static_cast<int>(order.size()) - 1; t >= 0; --t) {
        auto found = shapes.find(order[t]);
        if (found == shapes.end()) continue;
        for (const auto& r : found->second) {
            if (r.x1 <= r.x0 || r.y1 <= r.y0) continue;
            for (size_t j = index(ys, r.y0); j < index(ys, r.y1); ++j)
                for (size_t i = index(xs, r.x0); i < index(xs, r.x1); ++i) grid[j * nx + i] = t;
        }
    }

    // Merge runs along x, then stack equal runs along y
    struct Run {
        int type;
        size_t i0, i1, j0, j1;
    };
    std::vector<Run> open, done;
    for (size_t j = 0; j < ny; ++j) {
        std::vector<Run> row;
        for (size_t i = 0; i < nx;) {
            int t = grid[j * nx + i];
            size_t k = i;
            while (k < nx && grid[j * nx + k] == t) ++k;
            if (t >= 0) row.push_back({t, i, k, j, j + 1});
            i = k;
        }
        std::vector<Run> next;
        for (auto& run : row) {
            auto match = std::find_if(open.begin(), open.end(), [&](const Run& o) {
                return o.type == run.type && o.i0 == run.i0 && o.i1 == run.i1 && o.j1 == j;
            });
            if (match != open.end()) {
                run.j0 = match->j0;
                open.erase(match);
            }
            next.push_back(run);
        }
        for (auto& o : open) done.push_back(o);
        open = next;
    }
    for (auto& o : open) done.push_back(o);

    for (const auto& run : done)
        result[order[run.type]].push_back({xs[run.i0], ys[run.j0], xs[run.i1], ys[run.j1]});
    for (auto& [type, rects] : result)
        std::sort(rects.begin(), rects.end(), [](const Rect& a, const Rect& b) {
            return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
        });
    return result;
}

}  // namespace

std::string write_mag(const CellLayout& layout, const route::Solution& solution) {
    using namespace tech;
    const auto& objects = layout.route.objects;
    if (solution.net_of.size() != objects.size())
        throw Error(layout.cell + ": routing solution has " + std::to_string(solution.net_of.size()) +
                    " entries for " + std::to_string(objects.size()) + " objects");

    // Collect the art of every used object and the frame
    std::map<std::string, std::vector<Rect>> shapes;
    for (size_t o = 0; o < objects.size(); ++o) {
        if (solution.net_of[o] < 0) continue;
        for (const auto& art : layout.drawn[o]) shapes[art.type].push_back(art.rect);
    }
    for (const auto& art : layout.frame) shapes[art.type].push_back(art.rect);

    int w = layout.width;
    shapes["nwell"].push_back({-kNwellOverhang, kNwellBottom, w + kNwellOverhang, kNwellTop});
    shapes["pwell"].push_back({25, 105, w - 25, kNsdmTop});

    shapes["mcon_cut"] = shapes["viali"];
    std::map<std::string, std::vector<Rect>> resolved;
    for (const auto& plane : kPlanes)
        for (auto& [type, rects] : resolve_plane(plane, shapes))
            if (resolved.find(type) == resolved.end()) resolved[type] = rects;

    // Put each signal port's label on its used pin point
    std::map<std::string, Rect> labels;
    for (size_t o = 0; o < objects.size(); ++o) {
        if (!objects[o].pin_site || solution.net_of[o] < 0) continue;
        const std::string& port = layout.route.nets[solution.net_of[o]].name;
        if (labels.count(port)) continue;
        const Rect& speck = objects[o].shapes.front().rect;
        int x = (speck.x0 + speck.x1) / 2, y = (speck.y0 + speck.y1) / 2;

        // Spread the label over the largest li1 rectangle of the net holding the
        // point, so that the LEF pin is a whole wire rather than a tile fragment
        Rect label{x, y, x, y};
        long long largest = -1;
        for (size_t w = 0; w < objects.size(); ++w) {
            if (solution.net_of[w] != solution.net_of[o] || objects[w].pin_site) continue;
            for (const auto& shape : objects[w].shapes) {
                const Rect& r = shape.rect;
                if (shape.layer != route::Layer::Li || r.x0 > x || r.x1 < x || r.y0 > y || r.y1 < y) continue;
                long long area = (long long)(r.x1 - r.x0) * (r.y1 - r.y0);
                if (area > largest) {
                    largest = area;
                    label = r;
                }
            }
        }
        labels[port] = label;
    }
    for (size_t p = 0; p < layout.ports.size(); ++p) {
        const std::string& direction = layout.port_directions[p];
        if ((direction == "input" || direction == "output") && !labels.count(layout.ports[p]))
            throw Error(layout.cell + ": the routing left port " + layout.ports[p] + " without a pin point");
    }

    // Write the file
    std::ostringstream out;
    out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
    for (const auto& type : kSectionOrder) {
        auto found = resolved.find(type);
        if (found == resolved.end() || found->second.empty()) continue;
        out << "<< " << type << " >>\n";
        for (const auto& r : found->second)
            out << "rect " << to_magic(r.x0) << " " << to_magic(r.y0) << " " << to_magic(r.x1) << " " << to_magic(r.y1)
                << "\n";
    }

    out << "<< labels >>\n";
    for (size_t p = 0; p < layout.ports.size(); ++p) {
        const std::string& port = layout.ports[p];
        const std::string& direction = layout.port_directions[p];
        int number = static_cast<int>(p) + 1;
        auto box = [&](const Rect& r) {
            return std::to_string(to_magic(r.x0)) + " " + std::to_string(to_magic(r.y0)) + " " +
                   std::to_string(to_magic(r.x1)) + " " + std::to_string(to_magic(r.y1));
        };
        if (direction == "input" || direction == "output") {
            out << "flabel locali s " << box(labels[port]) << " 0 FreeSans 200 0 0 0 " << port << "\n";
            out << "port " << number << " nsew signal " << direction << "\n";
        } else if (port == "VPB") {
            out << "flabel nwell s " << box({145, 2635, 315, 2805}) << " 0 FreeSans 200 0 0 0 VPB\n";
            out << "port " << number << " nsew power bidirectional\n";
        } else if (port == "VNB") {
            out << "flabel pwell s " << box({145, 105, 315, 275}) << " 0 FreeSans 200 0 0 0 VNB\n";
            out << "port " << number << " nsew ground bidirectional\n";
        } else if (port == "VGND") {
            out << "rlabel metal1 s " << box({0, -kRailHalfWidth, w, kRailHalfWidth}) << " 1 VGND\n";
            out << "port " << number << " nsew ground bidirectional abutment\n";
        } else if (port == "VPWR") {
            out << "rlabel metal1 s " << box({0, kCellHeight - kRailHalfWidth, w, kCellHeight + kRailHalfWidth})
                << " 1 VPWR\n";
            out << "port " << number << " nsew power bidirectional abutment\n";
        } else {
            throw Error(layout.cell + ": port " + port + " has no known direction");
        }
    }

    auto hints = [&](const std::vector<Rect>& rects) {
        std::string text;
        for (const auto& r : rects)
            text += " " + std::to_string(to_magic(r.x0)) + " " + std::to_string(to_magic(r.y0)) + " " +
                    std::to_string(to_magic(r.x1)) + " " + std::to_string(to_magic(r.y1));
        return text;
    };
    out << "<< properties >>\n";
    out << "string FIXED_BBOX 0 0 " << to_magic(w) << " " << to_magic(kCellHeight) << "\n";
    out << "string LEFclass CORE\n";
    out << "string LEFsite unithd\n";
    out << "string LEFsymmetry X Y\n";
    out << "string MASKHINTS_HVTP" << hints({{0, kHvtpBottom, w, kHvtpTop}}) << "\n";
    out << "string MASKHINTS_NPC" << hints(layout.npc) << "\n";
    out << "string MASKHINTS_NSDM" << hints({{0, kNsdmBottom, w, kNsdmTop}}) << "\n";
    out << "string MASKHINTS_PSDM" << hints({{0, kPsdmBottom, w, kPsdmTop}}) << "\n";
    out << "<< end >>\n";
    return out.str();
}

}  // namespace tavel
