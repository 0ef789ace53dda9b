// Cell layout builder
#include "layout/builder.h"

#include <algorithm>
#include <climits>
#include <map>
#include <set>
#include <sstream>

#include "core/error.h"
#include "tech/sky130.h"

namespace tavel {

using route::Layer;
using route::Rect;
using namespace tech;

namespace {

Rect square(int x, int y, int half) { return {x - half, y - half, x + half, y + half}; }

Rect hull(const Rect& a, const Rect& b) {
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

bool is_supply(const std::string& net) { return net == "VPWR" || net == "VGND"; }
bool is_bulk(const std::string& net) { return net == "VPB" || net == "VNB"; }

// One diffusion island: a run of diffusion holding one net between gates or at an end
struct Island {
    bool p = false;
    std::string net;
    std::vector<Rect> regions;
    std::vector<int> slots;   // contact positions to choose from
    int min_width = 0;        // narrowest device width touching it
    int column = 0;           // gate strip that carries its diffusion art
};

class Builder {
public:
    Builder(const Subckt& subckt, const CellConfig& config, const PlaceProblem& problem,
            const Placement& placement, int extra_sites, bool allow_met1)
        : subckt_(subckt), config_(config), problem_(problem), placement_(placement) {
        layout_.cell = subckt.name;
        layout_.extra_sites = extra_sites;
        layout_.met1_allowed = allow_met1;
        layout_.route.cell = subckt.name;
        layout_.route.limits.candidates = config.limits.routing_candidates;
        layout_.route.limits.rounds = config.limits.routing_rounds;
        layout_.route.limits.rlimit = config.limits.routing_rlimit;
        layout_.route.limits.met1_target = config.limits.routing_met1_target;
        layout_.route.limits.wire_target = config.limits.routing_wire_target;
        allow_met1_ = allow_met1;
    }

    CellLayout build() {
        frame_columns();
        collect_nets();
        rails();
        islands();
        gate_strips();
        contacts();
        npc_band();
        poly_contacts();
        wire_grid();
        pin_points();
        rules();
        return std::move(layout_);
    }

private:
    const Subckt& subckt_;
    const CellConfig& config_;
    const PlaceProblem& problem_;
    const Placement& placement_;
    bool allow_met1_ = false;
    CellLayout layout_;

    std::vector<int> gate_x_;
    std::vector<int> xs_;                 // routing x positions
    std::map<std::string, int> net_index_;
    std::vector<Island> islands_;
    std::vector<int> strip_object_;       // per column
    std::vector<int> terminal_objects_;   // fixed terminals and alternatives
    int npc_top_ = 0;
    struct NpcPiece {
        int x0, x1, low, high;
    };
    std::vector<NpcPiece> npc_pieces_;    // the band between the cell ends
    std::map<int, std::pair<int, int>> net_span_;
    static constexpr int kWireMargin = 3 * kHalfPitch;

    const Column& column(int c) const { return placement_.columns[c]; }

    // Contact positions at boundary b (-1 and the column count are the cell ends).
    // A tight boundary has one, halfway between its gates; a wide one has two,
    // each as far from its gate as on a tight boundary.
    std::vector<int> boundary_slots(int b) const {
        int columns = static_cast<int>(placement_.columns.size());
        if (b < 0) return {gate_x_[0] - kContactOffset};
        if (b + 1 >= columns) return {gate_x_[columns - 1] + kContactOffset};
        if (!placement_.wide[b]) return {(gate_x_[b] + gate_x_[b + 1]) / 2};
        return {gate_x_[b] + kContactOffset, gate_x_[b + 1] - kContactOffset};
    }

    int add_object(route::Object object, std::vector<DrawnShape> drawn) {
        layout_.route.objects.push_back(std::move(object));
        layout_.drawn.push_back(std::move(drawn));
        return static_cast<int>(layout_.route.objects.size()) - 1;
    }

    int net(const std::string& name) {
        auto found = net_index_.find(name);
        if (found != net_index_.end()) return found->second;
        int index = static_cast<int>(layout_.route.nets.size());
        route::Net n;
        n.name = name;
        layout_.route.nets.push_back(n);
        net_index_[name] = index;
        return index;
    }

    // Place the gate columns
    void frame_columns() {
        int columns = static_cast<int>(placement_.columns.size());
        if (columns == 0) throw Error(subckt_.name + ": placement has no columns");
        if (static_cast<int>(placement_.wide.size()) != columns - 1)
            throw Error(subckt_.name + ": placement has " + std::to_string(placement_.wide.size()) +
                        " boundary flags for " + std::to_string(columns) + " columns");

        if (placement_.narrow.size() != placement_.wide.size())
            throw Error(subckt_.name + ": placement has " + std::to_string(placement_.narrow.size()) +
                        " narrow flags for " + std::to_string(placement_.wide.size()) + " boundaries");
        const int wide_pitch = break_pitch(problem_.pitch);
        int content = content_width(placement_.wide, placement_.narrow, wide_pitch);
        int sites = sites_for_width(content) + layout_.extra_sites;
        layout_.width = sites * tech::kSite;
        int offset = ((layout_.width - content) / 2) / 5 * 5;

        gate_x_.resize(columns);
        gate_x_[0] = offset + kEndAllowance;
        for (int c = 1; c < columns; ++c)
            gate_x_[c] = gate_x_[c - 1] + (placement_.wide[c - 1]     ? wide_pitch
                                           : placement_.narrow[c - 1] ? kPitchNarrow
                                                                      : kPitchTight);

        std::set<int> xs;
        for (int c = 0; c < columns; ++c) xs.insert(gate_x_[c]);
        for (int b = -1; b < columns; ++b) {
            std::vector<int> slots = boundary_slots(b);
            xs.insert(slots.begin(), slots.end());
            if (b >= 0 && b + 1 < columns && placement_.wide[b]) xs.insert((gate_x_[b] + gate_x_[b + 1]) / 2);
        }
        for (int x = *xs.begin() - kHalfPitch; x - kLiWidth / 2 >= 2 * kLiEdge; x -= kHalfPitch) xs.insert(x);
        for (int x = *xs.rbegin() + kHalfPitch; x + kLiWidth / 2 <= layout_.width - 2 * kLiEdge; x += kHalfPitch)
            xs.insert(x);
        xs_.assign(xs.begin(), xs.end());

        std::ostringstream widest;
        widest << "placement of " << columns << " columns in " << sites << " sites, density "
               << placement_.objective.density;
        layout_.widest_channel = widest.str();
    }

    // Register nets and ports
    void collect_nets() {
        for (const auto& port : subckt_.ports) {
            layout_.ports.push_back(port);
            if (port == "VPWR" || port == "VPB") layout_.port_directions.push_back("power");
            else if (port == "VGND" || port == "VNB") layout_.port_directions.push_back("ground");
            else {
                auto pin = config_.pins.find(port);
                if (pin == config_.pins.end())
                    throw Error(config_.file + ": port " + port + " of " + subckt_.name + " has no [pins] entry");
                layout_.port_directions.push_back(pin->second);
                net(port);
                layout_.route.nets[net(port)].needs_pin = true;
            }
        }
        for (const auto& [pin, direction] : config_.pins) {
            (void)direction;
            if (std::find(subckt_.ports.begin(), subckt_.ports.end(), pin) == subckt_.ports.end())
                throw Error(config_.file + ": pin " + pin + " is not a port of " + subckt_.name);
        }
        for (const char* supply : {"VGND", "VPWR"}) net(supply);
        for (const auto& unit : problem_.units) {
            net(unit.gate);
            net(unit.source);
            net(unit.drain);
        }
    }

    // Draw both rails with li1 under them and mcon between
    void rails() {
        int w = layout_.width;
        for (const char* name : {"VGND", "VPWR"}) {
            int y = std::string(name) == "VGND" ? 0 : kCellHeight;
            route::Object rail;
            rail.name = std::string("rail ") + name;
            rail.fixed_net = net(name);
            std::vector<DrawnShape> art;
            Rect li{0, y - kLiRailHalfWidth, w, y + kLiRailHalfWidth};
            Rect m1{0, y - kRailHalfWidth, w, y + kRailHalfWidth};
            rail.shapes.push_back({Layer::Li, li});
            rail.shapes.push_back({Layer::Met1, m1});
            art.push_back({"locali", li});
            art.push_back({"metal1", m1});
            for (int x = kPinGridX0; x + kMcon / 2 <= w; x += kPinGridDx) {
                Rect cut = square(x, y, kMcon / 2);
                rail.shapes.push_back({Layer::Mcon, cut});
                art.push_back({"viali", cut});
            }
            add_object(rail, art);
        }
    }

    // Find the diffusion islands of both rows
    void islands() {
        int columns = static_cast<int>(placement_.columns.size());
        for (bool p : {false, true}) {
            auto slot_of = [&](int c) -> const Slot& { return p ? column(c).p : column(c).n; };
            auto low = [&](int width) { return p ? kPdiffTop - width : kNdiffBottom; };
            auto high = [&](int width) { return p ? kPdiffTop : kNdiffBottom + width; };

            for (int b = -1; b < columns; ++b) {
                const Slot* left = b >= 0 ? &slot_of(b) : nullptr;
                const Slot* right = b + 1 < columns ? &slot_of(b + 1) : nullptr;
                if (left && left->unit < 0) left = nullptr;
                if (right && right->unit < 0) right = nullptr;
                if (!left && !right) continue;

                const Unit* lu = left ? &problem_.units[left->unit] : nullptr;
                const Unit* ru = right ? &problem_.units[right->unit] : nullptr;
                bool wide = b >= 0 && b + 1 < columns && placement_.wide[b];

                if (lu && ru && right_net(*lu, left->flipped) == left_net(*ru, right->flipped)) {
                    Island island;
                    island.p = p;
                    island.net = right_net(*lu, left->flipped);
                    island.column = b;
                    int x0 = gate_x_[b] + kGateLength / 2, x1 = gate_x_[b + 1] - kGateLength / 2;
                    int narrow = std::min(lu->width_nm, ru->width_nm);
                    island.min_width = narrow;
                    island.regions.push_back({x0, low(narrow), x1, high(narrow)});

                    // Carry the taller side only poly.7 past its own gate, so that the
                    // narrower gate keeps the channel's contact rows of its own width
                    if (lu->width_nm != ru->width_nm) {
                        int tall = std::max(lu->width_nm, ru->width_nm);
                        int reach = std::min(kDiffBeyondPoly, x1 - x0 - kPolyToDiff);
                        if (lu->width_nm > ru->width_nm)
                            island.regions.push_back({x0, low(tall), x0 + reach, high(tall)});
                        else
                            island.regions.push_back({x1 - reach, low(tall), x1, high(tall)});
                    }
                    island.slots = boundary_slots(b);
                    islands_.push_back(island);
                    continue;
                }

                if (lu && ru && !wide)
                    throw Error(subckt_.name + ": boundary " + std::to_string(b) + " joins " +
                                right_net(*lu, left->flipped) + " and " + left_net(*ru, right->flipped) +
                                " on a tight pitch");
                int end = kLicon / 2 + kDiffLiconEnd;
                std::vector<int> slots = boundary_slots(b);
                if (lu) {
                    Island island;
                    island.p = p;
                    island.net = right_net(*lu, left->flipped);
                    island.column = b;
                    island.min_width = lu->width_nm;
                    int s = slots.front();
                    island.regions.push_back({gate_x_[b] + kGateLength / 2, low(lu->width_nm),
                                              s + end, high(lu->width_nm)});
                    island.slots.push_back(s);
                    islands_.push_back(island);
                }
                if (ru) {
                    Island island;
                    island.p = p;
                    island.net = left_net(*ru, right->flipped);
                    island.column = b + 1;
                    island.min_width = ru->width_nm;
                    int s = slots.back();
                    island.regions.push_back({s - end, low(ru->width_nm),
                                              gate_x_[b + 1] - kGateLength / 2, high(ru->width_nm)});
                    island.slots.push_back(s);
                    islands_.push_back(island);
                }
            }
        }

        for (const auto& island : islands_)
            for (const auto& r : island.regions)
                if (r.x0 < kDiffEdge || r.x1 > layout_.width - kDiffEdge)
                    throw Error(subckt_.name + ": diffusion of " + island.net + " reaches the cell edge");
    }

    // Draw one poly strip per column, carrying its transistors and diffusion
    void gate_strips() {
        int columns = static_cast<int>(placement_.columns.size());
        strip_object_.resize(columns);
        int lowest_contact = kPolyContactRows[0], highest_contact = kPolyContactRows[3];
        for (int c = 0; c < columns; ++c) {
            const Column& col = column(c);
            int x = gate_x_[c];
            route::Object strip;
            strip.name = "gate " + std::to_string(c) + " " + col.gate;
            strip.fixed_net = net(col.gate);
            std::vector<DrawnShape> art;

            int bottom = lowest_contact - kLicon / 2 - kPolyLiconEnd;
            int top = highest_contact + kLicon / 2 + kPolyLiconEnd;
            if (col.n.unit >= 0) {
                const Unit& u = problem_.units[col.n.unit];
                if (u.gate != col.gate) throw Error(subckt_.name + ": column gate mismatch");
                Rect gate{x - kGateLength / 2, kNdiffBottom, x + kGateLength / 2, kNdiffBottom + u.width_nm};
                bottom = kNdiffBottom - kPolyEndcap;
                strip.shapes.push_back({Layer::Diff, gate});
                art.push_back({"scnmos", gate});
            }
            if (col.p.unit >= 0) {
                const Unit& u = problem_.units[col.p.unit];
                if (u.gate != col.gate) throw Error(subckt_.name + ": column gate mismatch");
                Rect gate{x - kGateLength / 2, kPdiffTop - u.width_nm, x + kGateLength / 2, kPdiffTop};
                top = kPdiffTop + kPolyEndcap;
                strip.shapes.push_back({Layer::Diff, gate});
                strip.shapes.push_back({Layer::PDiff, gate});
                art.push_back({"scpmoshvt", gate});
            }
            Rect poly{x - kGateLength / 2, bottom, x + kGateLength / 2, top};
            strip.shapes.push_back({Layer::Poly, poly});
            art.push_back({"poly", poly});
            for (const auto& island : islands_) {
                if (island.column != c) continue;
                for (const auto& r : island.regions) {
                    strip.shapes.push_back({Layer::Diff, r});
                    if (island.p) strip.shapes.push_back({Layer::PDiff, r});
                    art.push_back({island.p ? "pdiff" : "ndiff", r});
                }
            }
            strip_object_[c] = add_object(strip, art);
            terminal_objects_.push_back(strip_object_[c]);
        }
    }

    // Contact the islands that carry a net to anywhere else
    void contacts() {
        std::map<std::string, int> gate_count, island_count;
        for (const auto& col : placement_.columns) gate_count[col.gate]++;
        for (const auto& island : islands_) island_count[island.net]++;

        for (const auto& island : islands_) {
            bool port = std::find(subckt_.ports.begin(), subckt_.ports.end(), island.net) != subckt_.ports.end();
            bool supply = is_supply(island.net);
            if (is_bulk(island.net)) throw Error(subckt_.name + ": diffusion on bulk net " + island.net);
            int reach = gate_count[island.net] + island_count[island.net] + (port ? 1 : 0);
            if (!supply && reach < 2) continue;
            if (supply && (island.net == "VGND") == island.p)
                throw Error(subckt_.name + ": " + island.net + " on the " + (island.p ? "p" : "n") +
                            " row has no rail to reach");

            std::vector<int> rows;
            if (island.p) {
                for (int y : kPContactY)
                    if (kPdiffTop - island.min_width <= y - kLicon / 2 - kDiffLiconEnclosure) rows.push_back(y);
            } else {
                rows.push_back(kNContactY);
            }

            std::vector<int> group;
            for (int s : island.slots) {
                route::Object contact;
                contact.name = std::string(island.p ? "pdc " : "ndc ") + island.net + " at " + std::to_string(s);
                std::vector<DrawnShape> art;
                int low = INT_MAX, high = INT_MIN;
                for (int y : rows) {
                    Rect cut = square(s, y, kLicon / 2);
                    contact.shapes.push_back({Layer::DiffLicon, cut});
                    art.push_back({island.p ? "pdiffc" : "ndiffc", cut});
                    low = std::min(low, cut.y0);
                    high = std::max(high, cut.y1);
                }
                int li_low = low - kLiLiconEnd, li_high = high + kLiLiconEnd;
                if (supply) {
                    if (island.p) li_high = kCellHeight;
                    else li_low = 0;
                }
                Rect li{s - kLiWidth / 2, li_low, s + kLiWidth / 2, li_high};
                contact.shapes.push_back({Layer::Li, li});
                art.push_back({"locali", li});

                if (supply || island.slots.size() == 1) {
                    contact.fixed_net = net(island.net);
                    int index = add_object(contact, art);
                    terminal_objects_.push_back(index);
                    break;
                }
                contact.allowed_nets = {net(island.net)};
                contact.wire_cost = 1;
                int index = add_object(contact, art);
                group.push_back(index);
                terminal_objects_.push_back(index);
            }
            if (!group.empty()) layout_.route.nets[net(island.net)].terminal_groups.push_back(group);
        }
    }

    // Keep the NPC band clear of the pfet contacts that reach into the channel,
    // and of every gate (npc.4)
    void npc_band() {
        npc_top_ = kPolyContactRows[3] + kLicon / 2 + kNpcPolyLiconEnclosure;
        for (const auto& island : islands_) {
            if (!island.p) continue;
            for (int y : kPContactY)
                if (kPdiffTop - island.min_width <= y - kLicon / 2 - kDiffLiconEnclosure)
                    npc_top_ = std::min(npc_top_, y - kLicon / 2 - kNpcDiffLiconSpace);
        }
        npc_top_ = std::max(npc_top_, kNpcEdgeTop);
        int bottom = kPolyContactRows[0] - kLicon / 2 - kNpcPolyLiconEnclosure;
        int w = layout_.width;

        // Narrow the band over each gate that reaches into it, merging
        // notches less than npc.2 apart so that no sliver is left between them
        using Piece = NpcPiece;
        std::vector<Piece> notches;
        for (int c = 0; c < static_cast<int>(placement_.columns.size()); ++c) {
            int low = bottom, high = npc_top_;
            if (column(c).n.unit >= 0)
                low = std::max(low, kNdiffBottom + problem_.units[column(c).n.unit].width_nm + kNpcGateSpace);
            if (column(c).p.unit >= 0)
                high = std::min(high, kPdiffTop - problem_.units[column(c).p.unit].width_nm - kNpcGateSpace);
            if (low == bottom && high == npc_top_) continue;
            int half = kGateLength / 2 + kNpcGateSpace;
            Piece notch{gate_x_[c] - half, gate_x_[c] + half, low, high};
            if (!notches.empty() && notch.x0 - notches.back().x1 < kNpcMin) {
                Piece& last = notches.back();
                last.x1 = notch.x1;
                last.low = std::max(last.low, notch.low);
                last.high = std::min(last.high, notch.high);
            } else {
                notches.push_back(notch);
            }
        }
        for (Piece& notch : notches) {
            if (notch.x0 - kNpcEdgeLength < kNpcMin) notch.x0 = kNpcEdgeLength;
            if (w - kNpcEdgeLength - notch.x1 < kNpcMin) notch.x1 = w - kNpcEdgeLength;
        }

        layout_.npc.push_back({0, kNpcEdgeBottom, kNpcEdgeLength, kNpcEdgeTop});
        int x = kNpcEdgeLength;
        for (const Piece& notch : notches) {
            if (notch.x0 > x) npc_pieces_.push_back({x, notch.x0, bottom, npc_top_});
            if (notch.high - notch.low >= kNpcMin) npc_pieces_.push_back(notch);
            x = std::max(x, notch.x1);
        }
        if (x < w - kNpcEdgeLength) npc_pieces_.push_back({x, w - kNpcEdgeLength, bottom, npc_top_});
        for (const Piece& piece : npc_pieces_) layout_.npc.push_back({piece.x0, piece.low, piece.x1, piece.high});
        layout_.npc.push_back({w - kNpcEdgeLength, kNpcEdgeBottom, w, kNpcEdgeTop});
    }

    // Whether the band encloses a poly contact's NPC over its whole width
    bool inside_npc(int x, int y) const {
        int half = kLicon / 2 + kNpcPolyLiconEnclosure;
        int covered = x - half;
        for (const auto& piece : npc_pieces_) {
            if (piece.x1 <= x - half || piece.x0 >= x + half) continue;
            if (y - half < piece.low || y + half > piece.high) return false;
            if (piece.x0 > covered) return false;
            covered = std::max(covered, piece.x1);
        }
        return covered >= x + half;
    }

    // Poly contact rows for a contact centred at x. Besides the fixed rows, one
    // row lies halfway through the gap that licon.14 and licon.9 leave between
    // the diffusion within reach, so that a contact fits beside wide devices.
    std::vector<int> poly_contact_rows(int x) const {
        std::vector<int> rows(std::begin(kPolyContactRows), std::end(kPolyContactRows));
        int ndiff_top = INT_MIN, pdiff_bottom = INT_MAX;
        auto take = [&](const Rect& r, bool p) {
            int rule = p ? kPolyLiconToPdiff : kPolyLiconToDiff;
            if (r.x1 <= x - kLicon / 2 - rule || r.x0 >= x + kLicon / 2 + rule) return;
            if (p) pdiff_bottom = std::min(pdiff_bottom, r.y0);
            else ndiff_top = std::max(ndiff_top, r.y1);
        };
        for (int k = 0; k < static_cast<int>(placement_.columns.size()); ++k) {
            int g = gate_x_[k];
            if (column(k).n.unit >= 0)
                take({g - kGateLength / 2, kNdiffBottom, g + kGateLength / 2,
                      kNdiffBottom + problem_.units[column(k).n.unit].width_nm}, false);
            if (column(k).p.unit >= 0)
                take({g - kGateLength / 2, kPdiffTop - problem_.units[column(k).p.unit].width_nm,
                      g + kGateLength / 2, kPdiffTop}, true);
        }
        for (const auto& island : islands_)
            for (const auto& r : island.regions) take(r, island.p);
        if (ndiff_top == INT_MIN) ndiff_top = kNdiffBottom;
        if (pdiff_bottom == INT_MAX) pdiff_bottom = kPdiffTop;

        int low = ndiff_top + kPolyLiconToDiff + kLicon / 2;
        int high = pdiff_bottom - kPolyLiconToPdiff - kLicon / 2;
        int middle = (low + high) / 2 / 5 * 5;
        if (middle >= low && std::find(rows.begin(), rows.end(), middle) == rows.end()) rows.push_back(middle);
        return rows;
    }

    // Offer a poly contact at every contact row of every column, on the gate or
    // beside it where the neighbouring poly leaves room (cell ends, wide boundaries)
    void poly_contacts() {
        for (int c = 0; c < static_cast<int>(placement_.columns.size()); ++c) {
            int g = gate_x_[c];
            int gate_net = net(column(c).gate);
            for (int dx : {0, -kHalfPitch, kHalfPitch}) {
                int x = g + dx;
                for (int y : poly_contact_rows(x)) {
                    if (!inside_npc(x, y)) continue;
                    int half = kLicon / 2 + kPolyLiconEnclosure;
                    Rect pad{std::min(x - half, g - kGateLength / 2), y - kLicon / 2 - kPolyLiconEnd,
                             std::max(x + half, g + kGateLength / 2), y + kLicon / 2 + kPolyLiconEnd};
                    if (pad.x0 < kPolyEdge || pad.x1 > layout_.width - kPolyEdge) continue;

                    // Keep the contact's NPC inside the band, clear of the kit's band at the ends
                    int npc_half = kLicon / 2 + kNpcPolyLiconEnclosure;
                    if (x - npc_half < kNpcEdgeLength || x + npc_half > layout_.width - kNpcEdgeLength) continue;
                    Rect cut = square(x, y, kLicon / 2);
                    Rect across{x - kLicon / 2 - kLiLiconEnd, y - kLicon / 2, x + kLicon / 2 + kLiLiconEnd,
                                y + kLicon / 2};
                    Rect along{x - kLicon / 2, y - kLicon / 2 - kLiLiconEnd, x + kLicon / 2,
                               y + kLicon / 2 + kLiLiconEnd};
                    for (const Rect& li : {across, along}) {
                        if (li.x0 < kLiEdge || li.x1 > layout_.width - kLiEdge) continue;
                        route::Object contact;
                        contact.name = "pc " + column(c).gate + " col " + std::to_string(c) + " at (" +
                                       std::to_string(x) + "," + std::to_string(y) + ")";
                        contact.shapes = {{Layer::Poly, pad}, {Layer::PolyLicon, cut}, {Layer::Li, li}};
                        contact.allowed_nets = {gate_net};
                        contact.wire_cost = dx == 0 ? 2 : 3;
                        add_object(contact, {{"poly", pad}, {"polycont", cut}, {"locali", li}});

                        // Stack an mcon on the licon to reach met1 straight from the gate
                        if (!allow_met1_) continue;
                        Rect m1{x - kMcon / 2 - kMet1McnEnclosure, y - kMcon / 2 - kMet1McnSide,
                                x + kMcon / 2 + kMet1McnEnclosure, y + kMcon / 2 + kMet1McnSide};
                        if (m1.x0 < kMet1Edge || m1.x1 > layout_.width - kMet1Edge) continue;
                        route::Object stacked = contact;
                        stacked.name += " with mcon";
                        stacked.shapes.push_back({Layer::Mcon, cut});
                        stacked.shapes.push_back({Layer::Met1, m1});
                        stacked.met1_cost = 2;
                        stacked.wire_cost += 2;
                        add_object(stacked, {{"poly", pad}, {"polycont", cut}, {"locali", li}, {"viali", cut},
                                             {"metal1", m1}});
                    }
                }
            }
        }
    }

    // Offer li1 and met1 nodes, segments and vias on the routing grid
    void wire_grid() {
        // Nets that may use a wire: each net's terminal span widened by three half pitches
        std::map<int, std::pair<int, int>> span;
        for (int index : terminal_objects_) {
            const auto& object = layout_.route.objects[index];
            int owner = object.fixed_net >= 0 ? object.fixed_net : object.allowed_nets.front();
            if (is_supply(layout_.route.nets[owner].name)) continue;
            for (const auto& shape : object.shapes) {
                if (shape.layer != Layer::Li && shape.layer != Layer::Poly) continue;
                auto& s = span.try_emplace(owner, INT_MAX, INT_MIN).first->second;
                s.first = std::min(s.first, shape.rect.x0);
                s.second = std::max(s.second, shape.rect.x1);
            }
        }
        // A net with a pin and no terminal in the cell may use the whole cell
        for (size_t n = 0; n < layout_.route.nets.size(); ++n)
            if (layout_.route.nets[n].needs_pin && !span.count(static_cast<int>(n)))
                span[static_cast<int>(n)] = {0, layout_.width};
        net_span_ = span;
        const int margin = kWireMargin;
        auto allowed = [&](const Rect& r) {
            std::vector<int> nets;
            for (const auto& [n, s] : span)
                if (r.x1 >= s.first - margin && r.x0 <= s.second + margin) nets.push_back(n);
            return nets;
        };

        std::vector<int> li_rows = {kNContactY};
        li_rows.insert(li_rows.end(), std::begin(kChannelRows), std::end(kChannelRows));
        li_rows.push_back(kPContactY[0]);
        std::vector<int> m1_rows;
        for (int y : kMet1Rows)
            if (y - kMcon / 2 - kMet1McnSide - kMet1Space >= kRailHalfWidth &&
                y + kMcon / 2 + kMet1McnSide + kMet1Space <= kCellHeight - kRailHalfWidth)
                m1_rows.push_back(y);
        int w = layout_.width;

        auto add_wire = [&](const std::string& name, Layer layer, const Rect& r, int cost, bool met1) {
            route::Object wire;
            wire.name = name;
            wire.shapes = {{layer, r}};
            wire.allowed_nets = allowed(r);
            if (wire.allowed_nets.empty()) return;
            wire.wire_cost = cost;
            wire.met1_cost = met1 ? cost : 0;
            add_object(wire, {{layer == Layer::Li ? "locali" : "metal1", r}});
        };

        // li1 segments between grid nodes; a node is covered by the segments that
        // meet there. On the diffusion rows they are as tall as a contact's li so
        // that a wire beside a contact never leaves a notch.
        auto li_node = [&](size_t i, size_t j) {
            Rect node = square(xs_[i], li_rows[j], kLiWidth / 2);
            if (j == 0 || j + 1 == li_rows.size()) {
                node.y0 -= kLiLiconEnd;
                node.y1 += kLiLiconEnd;
            }
            return node;
        };
        for (size_t j = 0; j < li_rows.size(); ++j) {
            for (size_t i = 0; i < xs_.size(); ++i) {
                Rect node = li_node(i, j);
                std::string at = "(" + std::to_string(xs_[i]) + "," + std::to_string(li_rows[j]) + ")";
                if (i + 1 < xs_.size()) add_wire("li h " + at, Layer::Li, hull(node, li_node(i + 1, j)), 1, false);
                if (j + 1 < li_rows.size()) add_wire("li v " + at, Layer::Li, hull(node, li_node(i, j + 1)), 2, false);
            }
        }
        if (!allow_met1_) return;

        // met1 and mcon
        int via_half = kMcon / 2 + kMet1McnEnclosure;
        for (size_t j = 0; j < m1_rows.size(); ++j) {
            for (size_t i = 0; i < xs_.size(); ++i) {
                int x = xs_[i], y = m1_rows[j];
                if (x - via_half < kMet1Edge || x + via_half > w - kMet1Edge) continue;
                std::string at = "(" + std::to_string(x) + "," + std::to_string(y) + ")";
                Rect node = square(x, y, kMet1Width / 2);
                if (i + 1 < xs_.size() && xs_[i + 1] + via_half <= w - kMet1Edge)
                    add_wire("m1 h " + at, Layer::Met1, hull(node, square(xs_[i + 1], y, kMet1Width / 2)), 1, true);
                if (j + 1 < m1_rows.size())
                    add_wire("m1 v " + at, Layer::Met1, hull(node, square(x, m1_rows[j + 1], kMet1Width / 2)), 2,
                             true);

                route::Object via;
                via.name = "via " + at;
                Rect li = square(x, y, kLiWidth / 2), cut = square(x, y, kMcon / 2);
                Rect m1{x - via_half, y - kMcon / 2 - kMet1McnSide, x + via_half, y + kMcon / 2 + kMet1McnSide};
                via.shapes = {{Layer::Li, li}, {Layer::Mcon, cut}, {Layer::Met1, m1}};
                via.allowed_nets = allowed(m1);
                if (via.allowed_nets.empty()) continue;
                via.met1_cost = 2;
                via.wire_cost = 2;
                add_object(via, {{"locali", li}, {"viali", cut}, {"metal1", m1}});
            }
        }
    }

    // Offer pin points on the hd grid. A pin point is a speck of li1 that must
    // sit inside a used wire of its net, with a keep-out that no cut may touch,
    // so that its label always lands on plain li1. It also carries the met1 pad
    // of the block router's via (the kit's L1M1_PR), which keeps in-cell met1
    // at m1.2 from it.
    void pin_points() {
        std::vector<int> ys;
        for (int y = kPinGridY0; y < kCellHeight; y += kPinGridDy)
            if (y > kNContactY && y < kPContactY[0]) ys.push_back(y);
        for (size_t n = 0; n < layout_.route.nets.size(); ++n) {
            if (!layout_.route.nets[n].needs_pin) continue;
            auto span = net_span_.find(static_cast<int>(n));
            if (span == net_span_.end()) continue;
            for (int x = kPinGridX0; x < layout_.width; x += kPinGridDx) {
                if (x - kLiWidth / 2 < 2 * kLiEdge || x + kLiWidth / 2 > layout_.width - 2 * kLiEdge) continue;
                if (x < span->second.first - kWireMargin || x > span->second.second + kWireMargin) continue;
                for (int y : ys) {
                    route::Object pin;
                    pin.name = "pin " + layout_.route.nets[n].name + " (" + std::to_string(x) + "," + std::to_string(y) + ")";
                    pin.shapes = {{Layer::Li, {x - 1, y - 1, x + 1, y + 1}},
                                  {Layer::Mcon, {x, y, x, y}},
                                  {Layer::PinPad, {x - kPinPadHalfX, y - kPinPadHalfY, x + kPinPadHalfX, y + kPinPadHalfY}}};
                    pin.allowed_nets = {static_cast<int>(n)};
                    pin.pin_site = true;
                    add_object(pin, {});
                }
            }
        }
    }

    // List the spacing rules the solver enforces
    void rules() {
        layout_.route.join_width[static_cast<int>(Layer::Li)] = kLiWidth;
        layout_.route.join_width[static_cast<int>(Layer::Met1)] = kMet1Width;
        layout_.route.join_width[static_cast<int>(Layer::Poly)] = kGateLength;
        layout_.route.rules = {
            {Layer::Li, Layer::Li, kLiSpace, false, "li.3"},
            {Layer::Met1, Layer::Met1, kMet1Space, false, "m1.2"},
            {Layer::Poly, Layer::Poly, kPolySpace, false, "poly.2"},
            {Layer::Mcon, Layer::Mcon, kMconSpace, true, "ct.2"},
            {Layer::Mcon, Layer::PolyLicon, 1, true, "pin keep-out"},
            {Layer::Mcon, Layer::DiffLicon, 1, true, "pin keep-out"},
            {Layer::Met1, Layer::PinPad, kMet1Space, true, "m1.2 to a pin's via pad"},
            {Layer::PinPad, Layer::PinPad, kMet1Space, true, "m1.2 between pins' via pads"},
            {Layer::PolyLicon, Layer::PolyLicon, kLiconSpace, true, "licon.2"},
            {Layer::PolyLicon, Layer::DiffLicon, kLiconSpace, true, "licon.2"},
            {Layer::DiffLicon, Layer::DiffLicon, kLiconSpace, true, "licon.2"},
            {Layer::PolyLicon, Layer::Diff, kPolyLiconToDiff, true, "licon.14"},
            {Layer::PolyLicon, Layer::PDiff, kPolyLiconToPdiff, true, "licon.9"},
            {Layer::Poly, Layer::Diff, kPolyToDiff, true, "poly.4"},
        };
    }
};

}  // namespace

CellLayout build_layout(const Subckt& subckt, const CellConfig& config, const PlaceProblem& problem,
                        const Placement& placement, int extra_sites, bool allow_met1) {
    Builder builder(subckt, config, problem, placement, extra_sites, allow_met1);
    return builder.build();
}

}  // namespace tavel
