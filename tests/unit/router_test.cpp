// Router tests
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <chrono>
#include <climits>
#include <iostream>
#include <map>
#include <random>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "core/error.h"
#include "route/router.h"

using namespace tavel::route;

namespace {

constexpr int kPitchX = 215;
constexpr int kPitchY = 340;
constexpr long long kRlimit = 2000000000LL;

Rect square(int x, int y, int size) {
    return {x - size / 2, y - size / 2, x + size / 2, y + size / 2};
}

Rect hull(const Rect& a, const Rect& b) {
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

std::vector<Rule> cell_rules() {
    return {{Layer::Li, Layer::Li, 170, false, "li.3"},
            {Layer::Met1, Layer::Met1, 140, false, "m1.2"},
            {Layer::Mcon, Layer::Mcon, 190, true, "ct.2"},
            {Layer::Poly, Layer::Poly, 210, false, "poly.2"}};
}

// A cell-like routing grid: li and met1 nodes, the segments between
// neighbouring nodes and a via at every node
class Grid {
public:
    Grid(const std::string& cell, int columns, int rows, int net_count, bool with_met1)
        : columns_(columns), rows_(rows) {
        problem.cell = cell;
        problem.rules = cell_rules();
        problem.rlimit = kRlimit;
        for (int n = 0; n < net_count; ++n) problem.nets.push_back({"n" + std::to_string(n), false, {}});

        // Add li nodes and segments
        for (int r = 0; r < rows; ++r)
            for (int c = 0; c < columns; ++c) add('n', c, r, {{Layer::Li, li_square(c, r)}}, 0, 1);
        for (int r = 0; r < rows; ++r)
            for (int c = 0; c + 1 < columns; ++c)
                add('h', c, r, {{Layer::Li, hull(li_square(c, r), li_square(c + 1, r))}}, 0, kPitchX);
        for (int r = 0; r + 1 < rows; ++r)
            for (int c = 0; c < columns; ++c)
                add('v', c, r, {{Layer::Li, hull(li_square(c, r), li_square(c, r + 1))}}, 0, kPitchY);
        if (!with_met1) return;

        // Add met1 nodes, segments and vias
        for (int r = 0; r < rows; ++r)
            for (int c = 0; c < columns; ++c) add('N', c, r, {{Layer::Met1, met1_square(c, r)}}, 1, 1);
        for (int r = 0; r < rows; ++r)
            for (int c = 0; c + 1 < columns; ++c)
                add('H', c, r, {{Layer::Met1, hull(met1_square(c, r), met1_square(c + 1, r))}}, kPitchX,
                    kPitchX);
        for (int r = 0; r + 1 < rows; ++r)
            for (int c = 0; c < columns; ++c)
                add('V', c, r, {{Layer::Met1, hull(met1_square(c, r), met1_square(c, r + 1))}}, kPitchY,
                    kPitchY);
        for (int r = 0; r < rows; ++r)
            for (int c = 0; c < columns; ++c)
                add('c', c, r,
                    {{Layer::Li, li_square(c, r)},
                     {Layer::Mcon, square(x(c), y(r), 170)},
                     {Layer::Met1, square(x(c), y(r), 290)}},
                    2, 2);
    }

    static int x(int column) { return column * kPitchX; }
    static int y(int row) { return row * kPitchY; }
    static Rect li_square(int column, int row) { return square(x(column), y(row), 170); }
    static Rect met1_square(int column, int row) { return square(x(column), y(row), 140); }

    // Place a diffusion contact of a net on a node and make it a terminal
    int terminal(int net, int column, int row) {
        Object object;
        object.name = "contact_" + std::to_string(column) + "_" + std::to_string(row);
        object.shapes = {{Layer::DiffLicon, li_square(column, row)}, {Layer::Li, li_square(column, row)}};
        object.fixed_net = net;
        problem.objects.push_back(object);
        int index = (int)problem.objects.size() - 1;
        problem.nets[net].terminal_groups.push_back({index});
        spans_.push_back({column, column});
        return index;
    }

    int at(char kind, int column, int row) const { return index_.at({kind, column, row}); }
    int first_column(int object) const { return spans_[object].first; }
    int last_column(int object) const { return spans_[object].second; }
    int columns() const { return columns_; }
    int rows() const { return rows_; }

    Problem problem;

private:
    void add(char kind, int column, int row, std::vector<Shape> shapes, int met1_cost, int wire_cost) {
        Object object;
        object.name = std::string(1, kind) + "_" + std::to_string(column) + "_" + std::to_string(row);
        object.shapes = std::move(shapes);
        for (int n = 0; n < (int)problem.nets.size(); ++n) object.allowed_nets.push_back(n);
        object.met1_cost = met1_cost;
        object.wire_cost = wire_cost;
        index_[{kind, column, row}] = (int)problem.objects.size();
        problem.objects.push_back(object);
        spans_.push_back({column, kind == 'h' || kind == 'H' ? column + 1 : column});
    }

    int columns_, rows_;
    std::map<std::tuple<char, int, int>, int> index_;
    std::vector<std::pair<int, int>> spans_;
};

Object rectangle(const std::string& name, Layer layer, Rect rect, int wire_cost,
                 std::vector<int> allowed = {0}) {
    Object object;
    object.name = name;
    object.shapes = {{layer, rect}};
    object.allowed_nets = std::move(allowed);
    object.wire_cost = wire_cost;
    return object;
}

Object contact(const std::string& name, Rect rect, int net) {
    Object object;
    object.name = name;
    object.shapes = {{Layer::DiffLicon, rect}, {Layer::Li, rect}};
    object.fixed_net = net;
    return object;
}

bool mentions(const tavel::Error& error, const std::string& text) {
    return std::string(error.what()).find(text) != std::string::npos;
}

// Expect solve() to fail with a message holding every given text, as Unsat
// only when `unsat` is set
void require_failure(const Problem& problem, const std::vector<std::string>& texts, bool unsat,
                     const std::string& context = "") {
    try {
        solve(problem, context);
    } catch (const Unsat& error) {
        INFO(error.what());
        CHECK(unsat);
        CHECK(error.rlimit_used > 0);
        for (const std::string& text : texts) CHECK(mentions(error, text));
        return;
    } catch (const tavel::Error& error) {
        INFO(error.what());
        CHECK_FALSE(unsat);
        for (const std::string& text : texts) CHECK(mentions(error, text));
        return;
    }
    FAIL("solve() returned a routing for " << problem.cell);
}

void require_unsat(const Problem& problem, const std::vector<std::string>& texts,
                   const std::string& context = "") {
    require_failure(problem, texts, true, context);
}

void require_error(const Problem& problem, const std::vector<std::string>& texts) {
    require_failure(problem, texts, false);
}

// Two nets whose li paths must cross: a from left to right on row 1, b from
// top to bottom on column 2
Grid crossing(bool with_met1) {
    Grid grid("tavel_cross", 5, 3, 2, with_met1);
    grid.terminal(0, 0, 1);
    grid.terminal(0, 4, 1);
    grid.terminal(1, 2, 0);
    grid.terminal(1, 2, 2);
    return grid;
}

}  // namespace

TEST_CASE("layer names and conduction", "[route]") {
    CHECK(std::string(layer_name(Layer::Li)) == "li1");
    CHECK(std::string(layer_name(Layer::Met1)) == "met1");
    CHECK(conducts(Layer::Poly));
    CHECK(conducts(Layer::Li));
    CHECK(conducts(Layer::Met1));
    CHECK_FALSE(conducts(Layer::Mcon));
    CHECK_FALSE(conducts(Layer::Diff));
    CHECK_FALSE(conducts(Layer::DiffLicon));
}

TEST_CASE("touching needs an edge of positive length", "[route]") {
    Rect base{0, 0, 100, 100};
    CHECK(touches(base, {50, 50, 150, 150}));
    CHECK(touches(base, {100, 0, 200, 100}));
    CHECK(touches(base, {100, 99, 200, 200}));
    CHECK_FALSE(touches(base, {100, 100, 200, 200}));
    CHECK_FALSE(touches(base, {101, 0, 200, 100}));
    CHECK_FALSE(touches({101, 0, 200, 100}, base));
    CHECK(touches({20, 20, 30, 30}, base));
}

TEST_CASE("distance is zero on contact and symmetric otherwise", "[route]") {
    Rect base{0, 0, 100, 100};
    CHECK(distance_squared(base, {100, 100, 200, 200}) == 0);
    CHECK(distance_squared(base, {50, 50, 60, 60}) == 0);
    CHECK(distance_squared(base, {103, 104, 200, 200}) == 25);
    CHECK(distance_squared({103, 104, 200, 200}, base) == 25);
    CHECK(distance_squared(base, {0, 145, 100, 300}) == 45 * 45);
    CHECK(distance_squared({0, 145, 100, 300}, base) == 45 * 45);
    CHECK(distance_squared({0, 0, 1, 1}, {1000001, 0, 1000002, 1}) == 1000000000000LL);
    CHECK(distance_squared({-2000000000, 0, -1999999000, 1}, {2000000000, 0, 2000000001, 1}) == LLONG_MAX);
}

TEST_CASE("two nets route in li alone", "[route]") {
    Grid grid("tavel_two_rows", 9, 3, 2, true);
    grid.terminal(0, 0, 0);
    grid.terminal(0, 8, 0);
    grid.terminal(1, 0, 2);
    grid.terminal(1, 8, 2);

    Solution solution = solve(grid.problem);
    CHECK(solution.met1_cost == 0);
    CHECK(solution.wire_cost == 2 * 8 * kPitchX);
    for (int c = 0; c < 8; ++c) {
        CHECK(solution.net_of[grid.at('h', c, 0)] == 0);
        CHECK(solution.net_of[grid.at('h', c, 2)] == 1);
    }
    CHECK(solution.rlimit_used > 0);
}

TEST_CASE("crossing nets need met1", "[route]") {
    Grid grid = crossing(true);
    Solution solution = solve(grid.problem);
    CHECK(solution.met1_cost > 0);

    // Expect a via on each side of the crossing
    int vias = 0;
    for (int r = 0; r < grid.rows(); ++r)
        for (int c = 0; c < grid.columns(); ++c) vias += solution.net_of[grid.at('c', c, r)] >= 0;
    CHECK(vias >= 2);
}

TEST_CASE("crossing nets without met1 are unsat", "[route]") {
    Grid grid = crossing(false);
    require_unsat(grid.problem, {"tavel_cross", "no routing", "channel 3"}, "channel 3");
}

TEST_CASE("a run just past the rlimit fails", "[route]") {
    Grid grid = crossing(true);
    Solution full = solve(grid.problem);
    REQUIRE(full.rlimit_used > 0);

    // The crossing measured an rlimit count of 53902 with z3 4.13.3
    Problem short_of = grid.problem;
    short_of.rlimit = full.rlimit_used * 9 / 10;
    require_error(short_of, {"tavel_cross", "rlimit " + std::to_string(short_of.rlimit)});

    Problem enough = grid.problem;
    enough.rlimit = full.rlimit_used * 11 / 10;
    Solution again = solve(enough);
    CHECK(again.net_of == full.net_of);
}

TEST_CASE("a check budget leaves the cost unproven", "[route]") {
    Grid grid = crossing(true);
    Solution full = solve(grid.problem);
    CHECK(full.met1_least);
    CHECK(full.wire_least);
    std::cout << "route: crossing with no check budget: met1 " << full.met1_cost << ", wire " << full.wire_cost
              << ", rlimit " << full.rlimit_used << std::endl;

    // A roomy budget reaches the same proven costs
    Problem roomy = grid.problem;
    roomy.check_rlimit = 100 * full.rlimit_used;
    roomy.progress = &std::cout;
    Solution same = solve(roomy);
    CHECK(same.met1_least);
    CHECK(same.wire_least);
    CHECK(same.met1_cost == full.met1_cost);
    CHECK(same.wire_cost == full.wire_cost);

    // A budget of one unit stops every check for a cheaper routing: the first
    // routing stands, legal but unproven
    Problem tight = grid.problem;
    tight.check_rlimit = 1;
    Solution first = solve(tight);
    CHECK_FALSE(first.met1_least);
    CHECK_FALSE(first.wire_least);
    CHECK(first.met1_cost >= full.met1_cost);
    std::cout << "  with a check budget of 1: met1 " << first.met1_cost << ", wire " << first.wire_cost
              << std::endl;

    // A check budget past z3's limit is refused
    Problem past = grid.problem;
    past.check_rlimit = 4294967296LL;
    require_error(past, {"tavel_cross", "check rlimit 4294967296"});
    past.check_rlimit = -1;
    require_error(past, {"tavel_cross", "check rlimit -1"});
}

TEST_CASE("a window sweep keeps a legal routing", "[route]") {
    Grid grid = crossing(true);
    Solution full = solve(grid.problem);

    // Sweep two-column windows twice under a roomy budget
    Problem swept = grid.problem;
    swept.check_rlimit = 100 * full.rlimit_used;
    swept.window_width = 2 * kPitchX;
    swept.window_passes = 2;
    swept.progress = &std::cout;
    Solution solution = solve(swept);
    CHECK(solution.met1_least);
    CHECK(solution.met1_cost == full.met1_cost);
    CHECK(solution.wire_cost == full.wire_cost);

    // A negative window or no pass is refused
    Problem bad = swept;
    bad.window_width = -1;
    require_error(bad, {"tavel_cross", "window of -1 nm"});
    bad.window_width = 2 * kPitchX;
    bad.window_passes = 0;
    require_error(bad, {"tavel_cross", "0 passes"});
}

TEST_CASE("notch between same-net shapes needs its bridge", "[route]") {
    // Two required li pieces of one net, joined cheaply from above by a long
    // strip, with a costly bridge across the gap between them
    auto notch = [](int gap, int bridge_width) {
        Problem problem;
        problem.cell = "tavel_notch";
        problem.rules = cell_rules();
        problem.rlimit = kRlimit;
        problem.objects.push_back(rectangle("left", Layer::Li, {0, 0, 400, 170}, 1));
        problem.objects.push_back(rectangle("right", Layer::Li, {400 + gap, 0, 800 + gap, 170}, 1));
        problem.objects.push_back(rectangle("strip", Layer::Li, {0, 170, 800 + gap, 340}, 10));
        if (bridge_width > 0)
            problem.objects.push_back(rectangle("bridge", Layer::Li, {400, 0, 400 + bridge_width, 170}, 100));
        problem.nets.push_back({"a", false, {{0}, {1}}});
        return problem;
    };

    SECTION("45 nm gap uses the bridge") {
        Solution solution = solve(notch(45, 45));
        CHECK(solution.net_of == std::vector<int>{0, 0, -1, 0});
        CHECK(solution.wire_cost == 102);
    }
    SECTION("45 nm gap without a bridge is unsat") {
        require_unsat(notch(45, 0), {"tavel_notch", "no routing"});
    }
    SECTION("a bridge 1 nm short does not count") {
        require_unsat(notch(45, 44), {"tavel_notch", "no routing"});
    }
    SECTION("169 nm gap still needs the bridge") {
        Solution solution = solve(notch(169, 169));
        CHECK(solution.net_of == std::vector<int>{0, 0, -1, 0});
    }
    SECTION("170 nm gap is legal without a bridge") {
        Solution solution = solve(notch(170, 0));
        CHECK(solution.net_of == std::vector<int>{0, 0, 0});
        CHECK(solution.wire_cost == 12);
    }
}

TEST_CASE("diagonal notch needs a bridge over the corner box", "[route]") {
    // Two required li squares of one net sit corner to corner 100 nm apart and
    // are joined cheaply by a detour; the bridge must cover the box between corners
    auto diagonal = [](Rect bridge) {
        Problem problem;
        problem.cell = "tavel_corner";
        problem.rules = cell_rules();
        problem.rlimit = kRlimit;
        problem.objects.push_back(rectangle("low", Layer::Li, {0, 0, 200, 200}, 1));
        problem.objects.push_back(rectangle("high", Layer::Li, {300, 300, 500, 500}, 1));
        problem.objects.push_back(rectangle("west", Layer::Li, {-400, 0, 0, 200}, 10));
        problem.objects.push_back(rectangle("north", Layer::Li, {-400, 200, -230, 900}, 10));
        problem.objects.push_back(rectangle("top", Layer::Li, {-400, 900, 500, 1070}, 10));
        problem.objects.push_back(rectangle("east", Layer::Li, {500, 300, 670, 1070}, 10));
        problem.objects.push_back(rectangle("bridge", Layer::Li, bridge, 100));
        problem.nets.push_back({"a", false, {{0}, {1}}});
        return problem;
    };
    Solution solution = solve(diagonal({150, 150, 350, 350}));
    CHECK(solution.net_of == std::vector<int>{0, 0, -1, -1, -1, -1, 0});
    CHECK(solution.wire_cost == 102);
    require_unsat(diagonal({150, 150, 350, 299}), {"tavel_corner", "no routing"});
}

TEST_CASE("a terminal group is met by any one member", "[route]") {
    // The group offers a near and a far li strip, and the near one is cheaper
    auto choice = [](bool near_first) {
        Problem problem;
        problem.cell = "tavel_group";
        problem.rules = cell_rules();
        problem.rlimit = kRlimit;
        problem.objects.push_back(contact("contact", {0, 0, 170, 170}, 0));
        problem.objects.push_back(rectangle("near", Layer::Li, {170, 0, 600, 170}, 5));
        problem.objects.push_back(rectangle("far", Layer::Li, {0, 170, 170, 2000}, 50));
        int near_index = near_first ? 1 : 2;
        if (!near_first) std::swap(problem.objects[1], problem.objects[2]);
        int far_index = near_first ? 2 : 1;
        problem.nets.push_back({"a", false, {{near_index, far_index}}});
        problem.nets[0].terminal_groups.insert(problem.nets[0].terminal_groups.begin(), {0});
        return std::make_pair(problem, near_index);
    };
    for (bool near_first : {true, false}) {
        auto [problem, near_index] = choice(near_first);
        Solution solution = solve(problem);
        CHECK(solution.net_of[near_index] == 0);
        CHECK(solution.wire_cost == 5);
    }
}

TEST_CASE("different nets keep their spacing", "[route]") {
    auto pair = [](int gap) {
        Problem problem;
        problem.cell = "tavel_space";
        problem.rules = cell_rules();
        problem.rlimit = kRlimit;
        problem.objects.push_back(rectangle("a", Layer::Li, {0, 0, 170, 170}, 1, {0, 1}));
        problem.objects.push_back(rectangle("b", Layer::Li, {170 + gap, 0, 340 + gap, 170}, 1, {0, 1}));
        problem.nets.push_back({"a", false, {{0}}});
        problem.nets.push_back({"b", false, {{1}}});
        return problem;
    };
    require_unsat(pair(169), {"tavel_space", "no routing"});
    CHECK(solve(pair(170)).net_of == std::vector<int>{0, 1});
}

TEST_CASE("any-net rule forbids both vias", "[route]") {
    auto vias = [](int gap, int second_net) {
        Problem problem;
        problem.cell = "tavel_mcon";
        problem.rules = cell_rules();
        problem.rlimit = kRlimit;
        problem.objects.push_back(rectangle("a", Layer::Mcon, {0, 0, 170, 170}, 1, {0, second_net}));
        problem.objects.push_back(rectangle("b", Layer::Mcon, {170 + gap, 0, 340 + gap, 170}, 1, {0, second_net}));
        problem.nets.push_back({"a", false, {{0}}});
        if (second_net == 0)
            problem.nets[0].terminal_groups.push_back({1});
        else
            problem.nets.push_back({"b", false, {{1}}});
        return problem;
    };
    require_unsat(vias(189, 1), {"tavel_mcon", "no routing"});
    require_unsat(vias(189, 0), {"tavel_mcon", "no routing"});
    CHECK(solve(vias(190, 1)).net_of == std::vector<int>{0, 1});
}

TEST_CASE("candidate too close to a fixed object is dropped", "[route]") {
    Problem problem;
    problem.cell = "tavel_fixed";
    problem.rules = cell_rules();
    problem.rlimit = kRlimit;
    problem.objects.push_back(contact("contact", {0, 0, 170, 170}, 0));
    problem.objects.push_back(rectangle("wire", Layer::Li, {200, 0, 370, 170}, 1, {1}));
    problem.nets.push_back({"a", false, {{0}}});
    problem.nets.push_back({"b", false, {{1}}});
    require_unsat(problem, {"tavel_fixed", "no routing"});

    problem.objects[1].shapes[0].rect = {340, 0, 510, 170};
    CHECK(solve(problem).net_of == std::vector<int>{0, 1});
}

TEST_CASE("objective picks the cheaper route in either order", "[route]") {
    // Two routes join the contacts: one above and one below
    auto two_routes = [](int upper_cost, int lower_cost, int upper_met1, bool upper_first) {
        Problem problem;
        problem.cell = "tavel_choice";
        problem.rules = cell_rules();
        problem.rlimit = kRlimit;
        problem.objects.push_back(contact("left", {0, 0, 170, 170}, 0));
        problem.objects.push_back(contact("right", {1000, 0, 1170, 170}, 0));
        Object upper = rectangle("upper", Layer::Li, {0, 170, 1170, 340}, upper_cost);
        upper.met1_cost = upper_met1;
        Object lower = rectangle("lower", Layer::Li, {0, -170, 1170, 0}, lower_cost);
        problem.objects.push_back(upper_first ? upper : lower);
        problem.objects.push_back(upper_first ? lower : upper);
        problem.nets.push_back({"a", false, {{0}, {1}}});
        return problem;
    };
    auto used = [](const Problem& problem, const Solution& solution) {
        std::string names;
        for (size_t o = 0; o < problem.objects.size(); ++o)
            if (problem.objects[o].fixed_net < 0 && solution.net_of[o] >= 0) names += problem.objects[o].name;
        return names;
    };

    for (bool upper_first : {true, false}) {
        Problem cheaper_lower = two_routes(300, 200, 0, upper_first);
        CHECK(used(cheaper_lower, solve(cheaper_lower)) == "lower");
        Problem cheaper_upper = two_routes(200, 300, 0, upper_first);
        CHECK(used(cheaper_upper, solve(cheaper_upper)) == "upper");

        // Met1 outranks wire
        Problem met1_upper = two_routes(10, 500, 1, upper_first);
        Solution solution = solve(met1_upper);
        CHECK(used(met1_upper, solution) == "lower");
        CHECK(solution.met1_cost == 0);
        CHECK(solution.wire_cost == 500);
    }
}

TEST_CASE("a net that needs a pin must reach a pin site", "[route]") {
    Grid grid("tavel_pin", 5, 2, 1, false);
    grid.terminal(0, 0, 0);
    grid.terminal(0, 4, 0);
    grid.problem.nets[0].needs_pin = true;
    require_unsat(grid.problem, {"tavel_pin", "no routing"});

    grid.problem.objects[grid.at('n', 2, 1)].pin_site = true;
    Solution solution = solve(grid.problem);
    CHECK(solution.net_of[grid.at('n', 2, 1)] == 0);
}

TEST_CASE("two solves give equal solutions", "[route]") {
    Grid grid = crossing(true);
    Solution first = solve(grid.problem);
    Solution second = solve(grid.problem);
    CHECK(first.net_of == second.net_of);
    CHECK(first.met1_cost == second.met1_cost);
    CHECK(first.wire_cost == second.wire_cost);
    CHECK(first.rlimit_used == second.rlimit_used);
}

TEST_CASE("garbled problems are refused", "[route]") {
    Grid grid("tavel_garbled", 3, 1, 1, false);
    grid.terminal(0, 0, 0);
    grid.terminal(0, 2, 0);
    REQUIRE_NOTHROW(solve(grid.problem));

    SECTION("no rlimit") {
        grid.problem.rlimit = 0;
        require_error(grid.problem, {"tavel_garbled", "rlimit"});
    }
    SECTION("rlimit at and just past z3's limit") {
        grid.problem.rlimit = 4294967295LL;
        CHECK_NOTHROW(solve(grid.problem));
        grid.problem.rlimit = 4294967296LL;
        require_error(grid.problem, {"tavel_garbled", "rlimit 4294967296"});
    }
    SECTION("fixed net out of range") {
        grid.problem.objects.back().fixed_net = 1;
        require_error(grid.problem, {"tavel_garbled", "out of range"});
    }
    SECTION("negative cost") {
        grid.problem.objects[0].wire_cost = -1;
        require_error(grid.problem, {"tavel_garbled", "negative cost"});
    }
    SECTION("inverted rectangle") {
        Rect& rect = grid.problem.objects[0].shapes[0].rect;
        std::swap(rect.x0, rect.x1);
        require_error(grid.problem, {"tavel_garbled", "inverted"});
    }
    SECTION("rule without space") {
        grid.problem.rules[0].space = 0;
        require_error(grid.problem, {"tavel_garbled", "li.3"});
    }
    SECTION("allowed net out of range") {
        grid.problem.objects[0].allowed_nets.push_back(1);
        require_error(grid.problem, {"tavel_garbled", "out of range"});
    }
    SECTION("terminal out of range") {
        grid.problem.nets[0].terminal_groups.push_back({(int)grid.problem.objects.size()});
        require_error(grid.problem, {"tavel_garbled", "out of range"});
    }
    SECTION("empty terminal group") {
        grid.problem.nets[0].terminal_groups.push_back({});
        require_unsat(grid.problem, {"tavel_garbled", "no routing"});
    }
}

TEST_CASE("router benchmark on a cell-sized grid", "[.benchmark]") {
    // Each seed draws 10 nets of 2 to 4 contacts on a 25 by 5 grid: diffusion
    // contacts on even columns of rows 0 and 4, gate contacts on odd columns
    // of row 2, each net within 8 columns of a window that moves along the
    // grid. Nets may use the columns of their contacts widened by two steps.
    constexpr int kColumns = 25, kRows = 5, kNets = 10, kWindow = 8;
    for (unsigned seed = 1; seed <= 8; ++seed) {
        Grid grid("tavel_bench", kColumns, kRows, kNets, true);
        std::mt19937 random(seed);
        std::vector<std::pair<int, int>> span(kNets, {kColumns, -1});
        std::vector<std::vector<char>> taken(kRows, std::vector<char>(kColumns + 2, 0));
        for (int n = 0; n < kNets; ++n) {
            int first = n * (kColumns - kWindow) / (kNets - 1);
            int count = 2 + (int)(random() % 3);
            for (int k = 0; k < count; ++k) {
                int column, row;
                do {
                    column = first + (int)(random() % kWindow);
                    row = 2 * (int)(random() % 3);
                    column = row == 2 ? column | 1 : column & ~1;
                    if (column >= kColumns) column -= 2;
                } while (taken[row][column] || taken[row][column + 1] ||
                         (column > 0 && taken[row][column - 1]));
                taken[row][column] = 1;
                grid.terminal(n, column, row);
                span[n] = {std::min(span[n].first, column), std::max(span[n].second, column)};
            }
        }
        for (int o = 0; o < (int)grid.problem.objects.size(); ++o) {
            Object& object = grid.problem.objects[o];
            if (object.fixed_net >= 0) continue;
            object.allowed_nets.clear();
            for (int n = 0; n < kNets; ++n)
                if (grid.first_column(o) >= span[n].first - 2 && grid.last_column(o) <= span[n].second + 2)
                    object.allowed_nets.push_back(n);
        }

        // Time one solve; an unsat draw is reported as such
        auto start = std::chrono::steady_clock::now();
        std::string outcome;
        try {
            Solution solution = solve(grid.problem);
            outcome = "rlimit_used " + std::to_string(solution.rlimit_used) + ", met1_cost " +
                      std::to_string(solution.met1_cost) + ", wire_cost " + std::to_string(solution.wire_cost);
        } catch (const Unsat& unsat) {
            outcome = std::string(unsat.what()) + ", rlimit_used " + std::to_string(unsat.rlimit_used);
        }
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << "router benchmark seed " << seed << ": " << grid.problem.objects.size()
                  << " objects, " << seconds << " s, " << outcome << std::endl;
    }
}
