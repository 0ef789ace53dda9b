// Router tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <climits>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "core/error.h"
#include "route/candidates.h"
#include "route/router.h"
#include "route/rules.h"
#include "route/selection.h"

using namespace tavel::route;

namespace {

constexpr int kPitchX = 215;
constexpr int kPitchY = 340;
constexpr int kMet1Space = 140;
constexpr long long kRlimit = 100000000LL;
constexpr Limits kLimits{4, 30, kRlimit, 100000, 100000};
constexpr CostTargets kAnyCost{100000, 100000};

Rect square(int x, int y, int size) {
    return {x - size / 2, y - size / 2, x + size / 2, y + size / 2};
}

Rect hull(const Rect& a, const Rect& b) {
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

std::vector<Rule> cell_rules() {
    return {{Layer::Li, Layer::Li, 170, false, "li.3"},
            {Layer::Met1, Layer::Met1, kMet1Space, false, "m1.2"},
            {Layer::Mcon, Layer::Mcon, 190, true, "ct.2"},
            {Layer::Poly, Layer::Poly, 210, false, "poly.2"},
            {Layer::Met1, Layer::PinPad, kMet1Space, true, "m1.2 to a pin's via pad"}};
}

// Start a bare problem
Problem blank(const std::string& cell) {
    Problem problem;
    problem.cell = cell;
    problem.rules = cell_rules();
    problem.limits = kLimits;
    problem.join_width[(int)Layer::Li] = 170;
    problem.join_width[(int)Layer::Met1] = 140;
    return problem;
}

// A cell-like routing grid: li and met1 nodes, the segments between
// neighbouring nodes and a via at every node. With `met1_row` set, met1 runs
// on that row alone.
class Grid {
public:
    Grid(const std::string& cell, int columns, int rows, int net_count, bool with_met1, int met1_row = -1)
        : columns_(columns), rows_(rows) {
        problem = blank(cell);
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
        auto has_met1 = [&](int row) { return met1_row < 0 || row == met1_row; };
        for (int r = 0; r < rows; ++r)
            for (int c = 0; c < columns && has_met1(r); ++c)
                add('N', c, r, {{Layer::Met1, met1_square(c, r)}}, 140, 1);
        for (int r = 0; r < rows; ++r)
            for (int c = 0; c + 1 < columns && has_met1(r); ++c)
                add('H', c, r, {{Layer::Met1, hull(met1_square(c, r), met1_square(c + 1, r))}}, kPitchX,
                    kPitchX);
        for (int r = 0; r + 1 < rows; ++r)
            for (int c = 0; c < columns && has_met1(r) && has_met1(r + 1); ++c)
                add('V', c, r, {{Layer::Met1, hull(met1_square(c, r), met1_square(c, r + 1))}}, kPitchY,
                    kPitchY);
        for (int r = 0; r < rows; ++r)
            for (int c = 0; c < columns && has_met1(r); ++c)
                add('c', c, r,
                    {{Layer::Li, li_square(c, r)},
                     {Layer::Mcon, square(x(c), y(r), 170)},
                     {Layer::Met1, square(x(c), y(r), 230)}},
                    230, 2);
    }

    static int x(int column) { return column * kPitchX; }
    static int y(int row) { return row * kPitchY; }
    static Rect li_square(int column, int row) { return square(x(column), y(row), 170); }
    static Rect met1_square(int column, int row) { return square(x(column), y(row), 140); }

    // Place a terminal contact
    int terminal(int net, int column, int row) {
        Object object;
        object.name = "contact_" + std::to_string(column) + "_" + std::to_string(row);
        object.shapes = {{Layer::DiffLicon, li_square(column, row)}, {Layer::Li, li_square(column, row)}};
        object.fixed_net = net;
        problem.objects.push_back(object);
        int index = (int)problem.objects.size() - 1;
        problem.nets[net].terminal_groups.push_back({index});
        return index;
    }

    // Offer a pin point
    int pin(int net, int column, int row) {
        Object object;
        object.name = "pin_" + std::to_string(column) + "_" + std::to_string(row);
        int middle_x = x(column), middle_y = y(row);
        object.shapes = {{Layer::Li, {middle_x - 1, middle_y - 1, middle_x + 1, middle_y + 1}},
                         {Layer::PinPad, {middle_x - 145, middle_y - 115, middle_x + 145, middle_y + 115}}};
        object.allowed_nets.assign(1, net);
        object.pin_site = true;
        problem.objects.push_back(object);
        return (int)problem.objects.size() - 1;
    }

    int at(char kind, int column, int row) const { return index_.at({kind, column, row}); }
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
    }

    int columns_, rows_;
    std::map<std::tuple<char, int, int>, int> index_;
};

Object rectangle(const std::string& name, Layer layer, Rect rect, int wire_cost, std::vector<int> allowed = {0}) {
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

// Expect a refusal naming every text
void require_error(const Problem& problem, const std::vector<std::string>& texts, const std::string& context = "") {
    try {
        solve(problem, context);
    } catch (const tavel::Error& error) {
        std::string message = error.what();
        std::cout << "  refused: " << message << std::endl;
        INFO(message);
        for (const std::string& text : texts) CHECK(message.find(text) != std::string::npos);
        return;
    }
    FAIL("solve() returned a routing for " << problem.cell);
}

std::string fault_of(const Problem& problem, const Solution& solution) {
    return RuleTable(problem).check(solution.net_of);
}

// Check a routing given as a list of objects and nets
std::string listed_fault(const Problem& problem, const std::vector<std::pair<int, int>>& routing) {
    std::vector<int> net_of;
    for (const Object& object : problem.objects) net_of.push_back(object.fixed_net);
    for (const auto& [object, net] : routing) net_of[object] = net;
    return RuleTable(problem).check(net_of);
}

std::string used_names(const Problem& problem, const Solution& solution) {
    std::string names;
    for (size_t o = 0; o < problem.objects.size(); ++o)
        if (problem.objects[o].fixed_net < 0 && solution.net_of[o] >= 0) names += " " + problem.objects[o].name;
    return names;
}

// Two nets whose li paths must cross: n0 from left to right on row 1, n1
// from top to bottom on column 2
Grid crossing(bool with_met1) {
    Grid grid("tavel_cross", 5, 3, 2, with_met1);
    grid.terminal(0, 0, 1);
    grid.terminal(0, 4, 1);
    grid.terminal(1, 2, 0);
    grid.terminal(1, 2, 2);
    return grid;
}

// A pinned net whose best pin point sits on the only met1 row that a second
// net must use to cross it: n0 runs up column 3 and may take its pin there or
// beside its top contact, n1 runs along the met1 row
struct PinRow {
    Grid grid;
    int far_pin = -1;
};

PinRow pin_row(int rows) {
    int middle = rows / 2;
    PinRow row{Grid("tavel_pin_row", 7, rows, 2, true, middle)};
    Grid& grid = row.grid;
    grid.terminal(0, 3, 0);
    grid.terminal(0, 3, rows - 1);
    grid.terminal(1, 0, middle);
    grid.terminal(1, 6, middle);
    grid.problem.nets[0].needs_pin = true;
    grid.pin(0, 3, middle);
    row.far_pin = grid.pin(0, 4, rows - 1);
    return row;
}

}  // namespace

TEST_CASE("layer names and conduction", "[route]") {
    std::cout << "route: layer names and conduction" << std::endl;
    CHECK(std::string(layer_name(Layer::Li)) == "li1");
    CHECK(std::string(layer_name(Layer::Met1)) == "met1");
    CHECK(std::string(layer_name(Layer::PinPad)) == "pin pad");
    CHECK(std::string(layer_name(Layer::PolyLicon)) == "poly licon");
    CHECK(conducts(Layer::Poly));
    CHECK(conducts(Layer::Li));
    CHECK(conducts(Layer::Met1));
    CHECK_FALSE(conducts(Layer::Mcon));
    CHECK_FALSE(conducts(Layer::Diff));
    CHECK_FALSE(conducts(Layer::DiffLicon));
    CHECK_FALSE(conducts(Layer::PinPad));
}

TEST_CASE("touching needs an edge of positive length", "[route]") {
    std::cout << "route: touching and joining" << std::endl;
    Rect base{0, 0, 100, 100};
    CHECK(touches(base, {50, 50, 150, 150}));
    CHECK(touches(base, {100, 0, 200, 100}));
    CHECK(touches(base, {100, 99, 200, 200}));
    CHECK_FALSE(touches(base, {100, 100, 200, 200}));
    CHECK_FALSE(touches(base, {101, 0, 200, 100}));
    CHECK_FALSE(touches({101, 0, 200, 100}, base));
    CHECK(touches({20, 20, 30, 30}, base));

    // Check necks against the joint width
    CHECK(joins({0, 0, 170, 170}, {170, 0, 340, 170}, 170));
    CHECK_FALSE(joins({0, 0, 170, 170}, {100, 100, 270, 270}, 170));
    CHECK(joins({0, 0, 170, 170}, {100, 100, 270, 270}, 0));
    CHECK_FALSE(joins(base, {100, 50, 200, 150}, 60));
    CHECK(joins(base, {100, 50, 200, 150}, 40));
    CHECK_FALSE(joins(base, {100, 100, 200, 200}, 0));
    CHECK(joins({0, 0, 300, 100}, {100, 100, 200, 300}, 100));
}

TEST_CASE("distance is zero on contact and symmetric otherwise", "[route]") {
    std::cout << "route: distance_squared" << std::endl;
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
    std::cout << "route: two nets on rows 0 and 2 stay in li" << std::endl;
    Grid grid("tavel_two_rows", 9, 3, 2, true);
    grid.terminal(0, 0, 0);
    grid.terminal(0, 8, 0);
    grid.terminal(1, 0, 2);
    grid.terminal(1, 8, 2);

    // Check the straight rows as a listed routing
    std::vector<std::pair<int, int>> rows;
    for (int c = 0; c < 8; ++c) {
        rows.push_back({grid.at('h', c, 0), 0});
        rows.push_back({grid.at('h', c, 2), 1});
    }
    REQUIRE(listed_fault(grid.problem, rows).empty());

    Solution solution = solve(grid.problem);
    INFO("used:" << used_names(grid.problem, solution));
    CHECK(fault_of(grid.problem, solution).empty());
    CHECK(solution.met1_cost == 0);
    CHECK(solution.wire_cost == 2 * 8 * kPitchX);
    for (int c = 0; c < 8; ++c) {
        CHECK(solution.net_of[grid.at('h', c, 0)] == 0);
        CHECK(solution.net_of[grid.at('h', c, 2)] == 1);
    }
}

TEST_CASE("a straight li run reaches its far terminal", "[route]") {
    std::cout << "route: one row, one net, two contacts" << std::endl;
    Grid grid("tavel_line", 3, 1, 1, false);
    grid.terminal(0, 0, 0);
    grid.terminal(0, 2, 0);
    grid.problem.limits.rounds = 4;
    REQUIRE(listed_fault(grid.problem, {{grid.at('h', 0, 0), 0}, {grid.at('h', 1, 0), 0}}).empty());

    // Search one tree directly
    RuleTable rules(grid.problem);
    CandidateSearch search(rules);
    Candidate tree = search.tree(0, 8, std::vector<long long>(grid.problem.objects.size(), 0));
    CHECK(tree.net == 0);
    CHECK(rules.check(tree).empty());

    Solution solution = solve(grid.problem);
    CHECK(solution.net_of[grid.at('h', 0, 0)] == 0);
    CHECK(solution.net_of[grid.at('h', 1, 0)] == 0);
    CHECK(solution.wire_cost == 2 * kPitchX);
}

TEST_CASE("crossing nets need met1", "[route]") {
    std::cout << "route: crossing nets with met1" << std::endl;
    Grid grid = crossing(true);
    Solution solution = solve(grid.problem);
    CHECK(fault_of(grid.problem, solution).empty());
    CHECK(solution.met1_cost > 0);

    // Expect vias beside the crossing
    int vias = 0;
    for (int r = 0; r < grid.rows(); ++r)
        for (int c = 0; c < grid.columns(); ++c) vias += solution.net_of[grid.at('c', c, r)] >= 0;
    CHECK(vias >= 2);

    // Refuse the crossing in li alone
    std::cout << "route: crossing nets in li alone" << std::endl;
    Grid flat = crossing(false);
    flat.problem.limits.rounds = 6;
    require_error(flat.problem, {"route tavel_cross: ", "no routing within the round count of 6", "(channel 3)"},
                  "channel 3");
}

namespace {

// Measure the rounds, route at that count and fail one round short; return
// the progress of the first run
std::string check_round_count(Problem problem) {
    std::ostringstream progress;
    problem.progress = &progress;
    Solution roomy = solve(problem);
    problem.progress = nullptr;
    int rounds = roomy.statistics.rounds;
    std::cout << "route: " << problem.cell << " routes in " << rounds << " rounds of " << problem.limits.rounds
              << std::endl;
    REQUIRE(rounds >= 2);

    // Count a progress line per round
    int lines = 0;
    for (size_t at = progress.str().find("negotiation round "); at != std::string::npos;
         at = progress.str().find("negotiation round ", at + 1))
        ++lines;
    CHECK(lines == rounds);

    // Route at exactly that count
    Problem exact = problem;
    exact.limits.rounds = rounds;
    Solution again = solve(exact);
    CHECK(again.statistics.rounds == rounds);
    CHECK(again.net_of == roomy.net_of);
    CHECK(fault_of(exact, again).empty());

    // Fail one round short
    Problem short_of = problem;
    short_of.limits.rounds = rounds - 1;
    require_error(short_of, {problem.cell, "no routing within the round count of " + std::to_string(rounds - 1)});
    return progress.str();
}

}  // namespace

TEST_CASE("a run just past the round count fails", "[route]") {
    SECTION("crossing with one candidate per net") {
        Grid grid = crossing(true);
        grid.problem.limits.candidates = 1;
        check_round_count(grid.problem);
    }
    SECTION("pin point whose pads press on the negotiation") {
        std::string progress = check_round_count(pin_row(3).grid.problem);
        CHECK(progress.find("the pin pads press harder") != std::string::npos);
    }
}

TEST_CASE("a start routing that breaks a rule only hints z3", "[route]") {
    Grid grid = crossing(true);
    RuleTable rules(grid.problem);
    Selection full = select_routes(rules, kRlimit, kAnyCost);
    REQUIRE(full.found);
    REQUIRE(rules.check(full.net_of).empty());

    // Drop one used object, so the start is split, and select from it
    std::vector<int> broken = full.net_of;
    for (size_t o = 0; o < broken.size(); ++o)
        if (broken[o] >= 0 && !rules.fixed((int)o)) {
            broken[o] = -1;
            break;
        }
    REQUIRE_FALSE(rules.check(broken).empty());
    std::cout << "route: crossing from a split start" << std::endl;
    Selection hinted = select_routes(rules, kRlimit, kAnyCost, nullptr, &broken);
    REQUIRE(hinted.found);
    CHECK(hinted.calls == 1);
    CHECK(rules.check(hinted.net_of).empty());
}

TEST_CASE("a run just past the rlimit fails", "[route]") {
    // Select with no start, so that z3 makes the first choice
    Grid grid = crossing(true);
    RuleTable rules(grid.problem);
    Selection full = select_routes(rules, kRlimit, kAnyCost);
    REQUIRE(full.found);
    long long most = full.rlimit_most;
    std::cout << "route: crossing takes " << full.calls << " z3 calls, rlimit " << full.rlimit_total << " in all, "
              << most << " at most" << std::endl;
    REQUIRE(most > 0);
    CHECK(full.rlimit_total >= most);

    // Route at the largest call
    Selection again = select_routes(rules, most, kAnyCost);
    CHECK(again.net_of == full.net_of);
    CHECK(again.rlimit_most == most);

    // Find the largest failing rlimit below it
    auto fails = [&](long long rlimit) {
        try {
            select_routes(rules, rlimit, kAnyCost);
        } catch (const tavel::Error&) {
            return true;
        }
        return false;
    };
    long long low = 1, high = most;
    REQUIRE(fails(low));
    while (high - low > 1) {
        long long middle = low + (high - low) / 2;
        if (fails(middle))
            low = middle;
        else
            high = middle;
    }
    std::cout << "route: crossing fails at rlimit " << low << ", " << most - low << " below its largest call"
              << std::endl;

    // Fail at that rlimit and pass one above
    CHECK_THROWS_WITH(select_routes(rules, low, kAnyCost),
                      Catch::Matchers::ContainsSubstring("tavel_cross") &&
                          Catch::Matchers::ContainsSubstring("z3 stopped at rlimit " + std::to_string(low)));
    CHECK(select_routes(rules, low + 1, kAnyCost).net_of == full.net_of);
}

namespace {

// A crossing of two nets on li: a runs west to east along y = 0 and b south
// to north through x = 785. Each net has a near path across the other and a
// dear far path: a around b's south contact, b around a's east contact. The
// two far paths cross as well.
struct Paths {
    Problem problem;
    int near_a = -1, far_a = -1, near_b = -1, far_b = -1;
};

Object path(const std::string& name, std::vector<Rect> rects, int met1_cost, int wire_cost, int net) {
    Object object;
    object.name = name;
    for (const Rect& rect : rects) object.shapes.push_back({Layer::Li, rect});
    object.allowed_nets.assign(1, net);
    object.met1_cost = met1_cost;
    object.wire_cost = wire_cost;
    return object;
}

// Lay net a's contacts and paths, with net b's when asked, far path first when asked
Paths lay_paths(std::pair<int, int> near_cost, std::pair<int, int> far_cost, bool far_first, bool with_b) {
    Paths paths;
    paths.problem = blank("tavel_select");
    Problem& problem = paths.problem;
    problem.nets.push_back({"a", false, {}});
    problem.objects.push_back(contact("a_west", {0, 0, 170, 170}, 0));
    problem.objects.push_back(contact("a_east", {1400, 0, 1570, 170}, 0));
    Object near = path("a_near", {{170, 0, 1400, 170}}, near_cost.first, near_cost.second, 0);
    Object far = path("a_far", {{0, -1200, 170, 0}, {0, -1200, 1570, -1030}, {1400, -1200, 1570, 0}},
                      far_cost.first, far_cost.second, 0);
    if (far_first) std::swap(near, far);
    problem.objects.push_back(near);
    problem.objects.push_back(far);
    paths.near_a = far_first ? 3 : 2;
    paths.far_a = far_first ? 2 : 3;
    if (!with_b) return paths;

    // Add net b across net a
    problem.nets.push_back({"b", false, {}});
    problem.objects.push_back(contact("b_north", {700, 600, 870, 770}, 1));
    problem.objects.push_back(contact("b_south", {700, -600, 870, -430}, 1));
    paths.near_b = (int)problem.objects.size();
    problem.objects.push_back(path("b_near", {{700, -430, 870, 600}}, 0, 1, 1));
    paths.far_b = (int)problem.objects.size();
    problem.objects.push_back(
        path("b_far", {{870, 600, 2100, 770}, {1930, -600, 2100, 770}, {870, -600, 2100, -430}}, 0, 5, 1));
    return paths;
}

}  // namespace

TEST_CASE("selection picks the cheaper of two routes with unequal costs given in both orders", "[route]") {
    // Pick the cheaper on either path and in either order
    struct Costs {
        std::pair<int, int> cheap, dear;  // met1 and wire
    };
    const Costs costs[] = {{{0, 5}, {0, 9}}, {{0, 100}, {1, 1}}};
    for (const Costs& cost : costs)
        for (bool cheap_near : {true, false})
            for (bool far_first : {false, true}) {
                std::cout << "route: selection of met1 " << cost.cheap.first << " wire " << cost.cheap.second
                          << " over met1 " << cost.dear.first << " wire " << cost.dear.second << " on the "
                          << (cheap_near ? "near" : "far") << " path, " << (far_first ? "far" : "near")
                          << " path listed first" << std::endl;
                Paths paths = cheap_near ? lay_paths(cost.cheap, cost.dear, far_first, false)
                                         : lay_paths(cost.dear, cost.cheap, far_first, false);
                RuleTable rules(paths.problem);
                REQUIRE(rules.allows(paths.near_a, 0));
                REQUIRE(rules.allows(paths.far_a, 0));
                Selection selection =
                    select_routes(rules, kRlimit, CostTargets{cost.cheap.first, cost.cheap.second});
                REQUIRE(selection.found);
                int cheap = cheap_near ? paths.near_a : paths.far_a;
                int dear = cheap_near ? paths.far_a : paths.near_a;
                CHECK(selection.net_of[cheap] == 0);
                CHECK(selection.net_of[dear] == -1);
                CHECK(selection.met1_cost == cost.cheap.first);
                CHECK(selection.wire_cost == cost.cheap.second);
                CHECK(rules.check(selection.net_of).empty());
                CHECK(selection.calls >= 1);
                CHECK(selection.rlimit_total >= selection.rlimit_most);
            }

    // Give way on one net
    std::cout << "route: selection of two nets whose near paths cross" << std::endl;
    Paths crossed = lay_paths({0, 1}, {0, 10}, false, true);
    RuleTable crossed_rules(crossed.problem);
    REQUIRE_THAT(listed_fault(crossed.problem, {{crossed.near_a, 0}, {crossed.near_b, 1}}),
                 Catch::Matchers::ContainsSubstring("hold different nets"));
    REQUIRE_THAT(listed_fault(crossed.problem, {{crossed.far_a, 0}, {crossed.far_b, 1}}),
                 Catch::Matchers::ContainsSubstring("hold different nets"));
    Selection choice = select_routes(crossed_rules, kRlimit, CostTargets{0, 6});
    REQUIRE(choice.found);
    CHECK(choice.net_of[crossed.near_a] == 0);
    CHECK(choice.net_of[crossed.far_a] == -1);
    CHECK(choice.net_of[crossed.near_b] == -1);
    CHECK(choice.net_of[crossed.far_b] == 1);
    CHECK(choice.met1_cost == 0);
    CHECK(choice.wire_cost == 6);
    CHECK(crossed_rules.check(choice.net_of).empty());

    // Give way on the other net
    std::cout << "route: selection of two nets with the cheaper far path on net a" << std::endl;
    Paths turned = lay_paths({0, 1}, {0, 3}, false, true);
    RuleTable turned_rules(turned.problem);
    Selection other = select_routes(turned_rules, kRlimit, CostTargets{0, 4});
    REQUIRE(other.found);
    CHECK(other.net_of[turned.near_a] == -1);
    CHECK(other.net_of[turned.far_a] == 0);
    CHECK(other.net_of[turned.near_b] == 1);
    CHECK(other.net_of[turned.far_b] == -1);
    CHECK(other.wire_cost == 4);
    CHECK(turned_rules.check(other.net_of).empty());

    // Find nothing without the far paths
    std::cout << "route: selection of two nets with the far paths cut off" << std::endl;
    Problem cut = crossed.problem;
    cut.objects[crossed.far_a].allowed_nets.clear();
    cut.objects[crossed.far_b].allowed_nets.clear();
    RuleTable cut_rules(cut);
    Selection none = select_routes(cut_rules, kRlimit, kAnyCost);
    CHECK_FALSE(none.found);
    CHECK(none.calls == 1);
}

TEST_CASE("a cost target at the least is met and one below it fails", "[route]") {
    // Start on the dear path, above the cheap one, listed in both orders
    struct Case {
        std::pair<int, int> cheap, dear;
        bool met1;  // which cost the target holds
    };
    const Case cases[] = {{{0, 5}, {1, 1}, true}, {{0, 5}, {0, 9}, false}};
    for (const Case& item : cases)
        for (bool far_first : {false, true}) {
            Paths paths = lay_paths(item.cheap, item.dear, far_first, false);
            RuleTable rules(paths.problem);
            std::vector<int> start(paths.problem.objects.size(), -1);
            for (size_t o = 0; o < start.size(); ++o) start[o] = paths.problem.objects[o].fixed_net;
            start[paths.far_a] = 0;
            REQUIRE(rules.check(start).empty());
            const char* cost = item.met1 ? "met1" : "wire";
            int least = item.met1 ? item.cheap.first : item.cheap.second;

            // Meet a target at the cheap cost
            std::cout << "route: " << cost << " target " << least << ", " << (far_first ? "far" : "near")
                      << " path listed first" << std::endl;
            CostTargets at = item.met1 ? CostTargets{least, 100000} : CostTargets{100000, least};
            Selection met = select_routes(rules, kRlimit, at, nullptr, &start);
            REQUIRE(met.found);
            CHECK(met.net_of[paths.near_a] == 0);
            CHECK(met.net_of[paths.far_a] == -1);
            CHECK(met.met1_cost == item.cheap.first);
            CHECK(met.wire_cost == item.cheap.second);
            CHECK(met.calls == 1);

            // Keep the start when it is within both targets
            Selection kept = select_routes(rules, kRlimit, kAnyCost, nullptr, &start);
            CHECK(kept.net_of[paths.far_a] == 0);
            CHECK(kept.met1_cost == item.dear.first);
            CHECK(kept.calls == 0);

            // Fail one below the cheap cost; met1 0 can go no lower, so there wire fails at 4
            std::cout << "route: " << cost << " target " << least - 1 << " must fail" << std::endl;
            if (least == 0) {
                CostTargets low = item.met1 ? CostTargets{0, 4} : CostTargets{100000, 4};
                CHECK_THROWS_WITH(select_routes(rules, kRlimit, low, nullptr, &start),
                                  Catch::Matchers::ContainsSubstring("no routing over the union has wire within 4"));
            } else {
                CostTargets low = item.met1 ? CostTargets{least - 1, 100000} : CostTargets{100000, least - 1};
                CHECK_THROWS_WITH(select_routes(rules, kRlimit, low, nullptr, &start),
                                  Catch::Matchers::ContainsSubstring(std::string("no routing over the union has ") +
                                                                     cost + " within " + std::to_string(least - 1)));
            }
        }

    // Refuse a negative target
    Paths paths = lay_paths({0, 5}, {0, 9}, false, false);
    RuleTable rules(paths.problem);
    CHECK_THROWS_WITH(select_routes(rules, kRlimit, CostTargets{-1, 0}),
                      Catch::Matchers::ContainsSubstring("cost targets must be 0 or more"));
}

TEST_CASE("colliding first candidates need a second round", "[route]") {
    // n0 runs along row 0 around n1's contact at column 3, and n1 runs from
    // there down to row 1
    Grid grid("tavel_collide", 6, 3, 2, false);
    grid.terminal(0, 0, 0);
    grid.terminal(0, 5, 0);
    grid.terminal(1, 3, 0);
    grid.terminal(1, 2, 1);
    grid.problem.limits.candidates = 1;
    std::ostringstream progress;
    grid.problem.progress = &progress;

    Solution solution = solve(grid.problem);
    std::cout << "route: colliding routes settle in " << solution.statistics.rounds << " rounds" << std::endl;
    INFO(progress.str());
    CHECK(solution.statistics.rounds >= 2);
    CHECK(progress.str().find("negotiation round 1, 2 candidates, 2 nets clash") != std::string::npos);
    CHECK(progress.str().find("negotiation round 2") != std::string::npos);
    CHECK(solution.statistics.searches >= 3);
    CHECK(fault_of(grid.problem, solution).empty());
}

namespace {

// Check that the pin pads keep met1 off
void check_pin_off_met1(int rows) {
    int middle = rows / 2;
    PinRow row = pin_row(rows);
    Grid& grid = row.grid;
    int far_pin = row.far_pin;

    // Check a hand routing
    std::vector<std::pair<int, int>> routing = {{grid.at('h', 3, rows - 1), 0}, {far_pin, 0}};
    for (int r = 0; r + 1 < rows; ++r) routing.push_back({grid.at('v', 3, r), 0});
    for (int c = 0; c < 6; ++c) routing.push_back({grid.at('H', c, middle), 1});
    routing.push_back({grid.at('c', 0, middle), 1});
    routing.push_back({grid.at('c', 6, middle), 1});
    REQUIRE(listed_fault(grid.problem, routing).empty());

    Solution solution = solve(grid.problem);
    const auto& objects = grid.problem.objects;
    INFO("used:" << used_names(grid.problem, solution));
    CHECK(fault_of(grid.problem, solution).empty());
    CHECK(solution.met1_cost > 0);

    // Collect the used pads and met1
    std::vector<Rect> pads, met1;
    for (size_t o = 0; o < objects.size(); ++o) {
        if (solution.net_of[o] < 0) continue;
        for (const Shape& shape : objects[o].shapes) {
            if (shape.layer == Layer::PinPad) pads.push_back(shape.rect);
            if (shape.layer == Layer::Met1) met1.push_back(shape.rect);
        }
    }
    CHECK_FALSE(pads.empty());
    for (const Rect& pad : pads)
        for (const Rect& wire : met1) CHECK(distance_squared(pad, wire) >= (long long)kMet1Space * kMet1Space);
}

}  // namespace

TEST_CASE("met1 keeps off a pin point on its only row", "[route]") {
    std::cout << "route: pin point on the met1 row of a three-row grid" << std::endl;
    check_pin_off_met1(3);
}

TEST_CASE("met1 keeps off a pin point on its only row of a taller grid", "[route]") {
    std::cout << "route: pin point on the met1 row of a five-row grid" << std::endl;
    check_pin_off_met1(5);
}

TEST_CASE("a pinned net with no terminal routes", "[route]") {
    std::cout << "route: pin alone" << std::endl;
    Grid grid("tavel_pin_alone", 5, 2, 1, false);
    grid.problem.nets[0].needs_pin = true;
    int sites[] = {grid.pin(0, 2, 1), grid.pin(0, 4, 0)};

    // Select over the whole grid
    RuleTable rules(grid.problem);
    Selection selection = select_routes(rules, kRlimit, kAnyCost);
    REQUIRE(selection.found);
    CHECK(rules.check(selection.net_of) == "");

    Solution solution = solve(grid.problem);
    CHECK(fault_of(grid.problem, solution).empty());

    // Find the pin and the li under it
    const auto& objects = grid.problem.objects;
    int pinned = -1;
    for (int site : sites)
        if (solution.net_of[site] == 0) pinned = site;
    REQUIRE(pinned >= 0);

    // Refuse the same routing without its pin point
    std::vector<int> unpinned = solution.net_of;
    unpinned[pinned] = -1;
    CHECK_THAT(RuleTable(grid.problem).check(unpinned), Catch::Matchers::ContainsSubstring("holds no pin point"));

    int under = 0;
    for (size_t o = 0; o < objects.size(); ++o)
        if (solution.net_of[o] == 0 && !objects[o].pin_site)
            for (const Shape& shape : objects[o].shapes)
                under += shape.layer == Layer::Li && touches(shape.rect, objects[pinned].shapes[0].rect);
    CHECK(under >= 1);
}

TEST_CASE("notch between same-net shapes needs its bridge", "[route]") {
    // Two required li pieces of one net, joined cheaply from above by a long
    // strip, with a costly bridge across the gap between them
    auto notch = [](int gap, int bridge_width) {
        Problem problem = blank("tavel_notch");
        problem.limits.rounds = 4;
        problem.objects.push_back(rectangle("left", Layer::Li, {0, 0, 400, 170}, 1));
        problem.objects.push_back(rectangle("right", Layer::Li, {400 + gap, 0, 800 + gap, 170}, 1));
        problem.objects.push_back(rectangle("strip", Layer::Li, {0, 170, 800 + gap, 340}, 10));
        if (bridge_width > 0)
            problem.objects.push_back(rectangle("bridge", Layer::Li, {400, 0, 400 + bridge_width, 170}, 100));
        problem.nets.push_back({"a", false, {{0}, {1}}});
        return problem;
    };

    SECTION("45 nm gap uses the bridge") {
        std::cout << "route: notch of 45 nm with a bridge" << std::endl;
        Solution solution = solve(notch(45, 45));
        CHECK(solution.net_of == std::vector<int>{0, 0, -1, 0});
        CHECK(solution.wire_cost == 102);
    }
    SECTION("45 nm gap without a bridge fails") {
        std::cout << "route: notch of 45 nm without a bridge" << std::endl;
        require_error(notch(45, 0), {"tavel_notch", "no routing"});
    }
    SECTION("a bridge 1 nm short does not count") {
        std::cout << "route: notch of 45 nm with a bridge of 44 nm" << std::endl;
        require_error(notch(45, 44), {"tavel_notch", "no routing"});
    }
    SECTION("169 nm gap still needs the bridge") {
        std::cout << "route: notch of 169 nm" << std::endl;
        Solution solution = solve(notch(169, 169));
        CHECK(solution.net_of == std::vector<int>{0, 0, -1, 0});
    }
    SECTION("170 nm gap is legal without a bridge") {
        std::cout << "route: gap of 170 nm" << std::endl;
        Solution solution = solve(notch(170, 0));
        CHECK(solution.net_of == std::vector<int>{0, 0, 0});
        CHECK(solution.wire_cost == 12);
    }
}

TEST_CASE("any-net rule forbids both vias", "[route]") {
    auto vias = [](int gap, int second_net) {
        Problem problem = blank("tavel_mcon");
        problem.limits.rounds = 4;
        problem.objects.push_back(rectangle("a", Layer::Mcon, {0, 0, 170, 170}, 1, {0, second_net}));
        problem.objects.push_back(rectangle("b", Layer::Mcon, {170 + gap, 0, 340 + gap, 170}, 1, {0, second_net}));
        problem.nets.push_back({"a", false, {{0}}});
        if (second_net == 0)
            problem.nets[0].terminal_groups.push_back({1});
        else
            problem.nets.push_back({"b", false, {{1}}});
        return problem;
    };
    std::cout << "route: mcon pairs at 189 and 190 nm" << std::endl;
    require_error(vias(189, 1), {"tavel_mcon", "no routing"});
    require_error(vias(189, 0), {"tavel_mcon", "no routing"});
    CHECK(solve(vias(190, 1)).net_of == std::vector<int>{0, 1});
}

TEST_CASE("a terminal group is met by any one member", "[route]") {
    // The group offers a near and a far li strip, and the near one is cheaper
    auto choice = [](bool near_first) {
        Problem problem = blank("tavel_group");
        problem.objects.push_back(contact("contact", {0, 0, 170, 170}, 0));
        problem.objects.push_back(rectangle("near", Layer::Li, {170, 0, 600, 170}, 5));
        problem.objects.push_back(rectangle("far", Layer::Li, {0, 170, 170, 2000}, 50));
        if (!near_first) std::swap(problem.objects[1], problem.objects[2]);
        int near_index = near_first ? 1 : 2;
        problem.nets.push_back({"a", false, {{0}, {near_index, 3 - near_index}}});
        return std::make_pair(problem, near_index);
    };
    for (bool near_first : {true, false}) {
        std::cout << "route: terminal group with the near strip " << (near_first ? "first" : "second") << std::endl;
        auto [problem, near_index] = choice(near_first);
        Solution solution = solve(problem);
        CHECK(solution.net_of[near_index] == 0);
        CHECK(solution.net_of[3 - near_index] == -1);
        CHECK(solution.wire_cost == 5);
    }
}

TEST_CASE("garbled problems are refused", "[route]") {
    std::cout << "route: garbled problem" << std::endl;
    Grid grid("tavel_garbled", 3, 2, 1, false);
    grid.terminal(0, 0, 0);
    grid.terminal(0, 2, 1);
    REQUIRE_NOTHROW(solve(grid.problem));
    Problem& problem = grid.problem;
    int object_count = (int)problem.objects.size();

    SECTION("no candidates") {
        problem.limits.candidates = 0;
        require_error(problem, {"route tavel_garbled: ", "candidates per net is 0"});
    }
    SECTION("no rounds") {
        problem.limits.rounds = 0;
        require_error(problem, {"route tavel_garbled: ", "round count is 0"});
    }
    SECTION("negative rlimit") {
        problem.limits.rlimit = -1;
        require_error(problem, {"route tavel_garbled: ", "rlimit"});
    }
    SECTION("negative cost target") {
        problem.limits.wire_target = -1;
        require_error(problem, {"route tavel_garbled: ", "cost targets of met1 100000 and wire -1, below 0"});
    }
    SECTION("rlimit at and just past z3's limit") {
        problem.limits.rlimit = UINT_MAX;
        CHECK_NOTHROW(solve(problem));
        problem.limits.rlimit = (long long)UINT_MAX + 1;
        require_error(problem, {"route tavel_garbled: ", "rlimit 4294967296 is above"});
    }
    SECTION("fixed net out of range") {
        problem.objects.back().fixed_net = 1;
        require_error(problem, {"route tavel_garbled: ", "fixed net 1 out of range"});
    }
    SECTION("allowed net out of range") {
        problem.objects[0].allowed_nets.push_back(1);
        require_error(problem, {"route tavel_garbled: ", "allows net 1 out of range"});
    }
    SECTION("negative cost") {
        problem.objects[0].wire_cost = -1;
        require_error(problem, {"route tavel_garbled: ", "n_0_0 has a negative cost"});
    }
    SECTION("object without shapes") {
        problem.objects[0].shapes.clear();
        require_error(problem, {"route tavel_garbled: ", "n_0_0 has no shapes"});
    }
    SECTION("inverted rectangle") {
        Rect& rect = problem.objects[0].shapes[0].rect;
        std::swap(rect.x0, rect.x1);
        require_error(problem, {"route tavel_garbled: ", "n_0_0 has an inverted li1 rectangle"});
    }
    SECTION("empty terminal group") {
        problem.nets[0].terminal_groups.push_back({});
        require_error(problem, {"route tavel_garbled: ", "empty terminal group"});
    }
    SECTION("terminal out of range") {
        problem.nets[0].terminal_groups.push_back({object_count});
        require_error(problem, {"route tavel_garbled: ", "terminal object " + std::to_string(object_count)});
    }
    SECTION("rule without space") {
        problem.rules[0].space = 0;
        require_error(problem, {"route tavel_garbled: ", "rule li.3 has space 0"});
    }
    SECTION("join widths of the wrong size") {
        problem.join_width.resize(2);
        require_error(problem, {"route tavel_garbled: ", "join widths are given for 2 layers, not 9"});
    }
}

TEST_CASE("two solves give equal solutions", "[route]") {
    std::cout << "route: crossing solved twice" << std::endl;
    Grid grid = crossing(true);
    Solution first = solve(grid.problem);
    Solution second = solve(grid.problem);
    CHECK(first.net_of == second.net_of);
    CHECK(first.met1_cost == second.met1_cost);
    CHECK(first.wire_cost == second.wire_cost);
    CHECK(first.statistics.rounds == second.statistics.rounds);
    CHECK(first.statistics.searches == second.statistics.searches);
    CHECK(first.statistics.candidates == second.statistics.candidates);
    CHECK(first.statistics.union_objects == second.statistics.union_objects);
    CHECK(first.statistics.rlimit_total == second.statistics.rlimit_total);
}

TEST_CASE("two pins in one column keep their pads apart", "[route]") {
    std::cout << "route: two pinned nets whose pin points share a column" << std::endl;
    Grid grid("tavel_pin_pair", 3, 4, 2, false);
    grid.problem.rules.push_back({Layer::PinPad, Layer::PinPad, kMet1Space, true, "m1.2 between pins' via pads"});
    grid.terminal(0, 0, 1);
    grid.terminal(1, 0, 2);
    for (int net : {0, 1}) grid.problem.nets[net].needs_pin = true;

    // Offer each net every row of column 1
    std::vector<std::pair<int, int>> sites;
    for (int row = 0; row < 4; ++row)
        for (int net : {0, 1}) sites.push_back({grid.pin(net, 1, row), row});
    Solution solution = solve(grid.problem);
    CHECK(fault_of(grid.problem, solution).empty());

    // Expect rows two or more apart
    std::vector<int> rows(2, -1);
    for (const auto& [site, row] : sites)
        if (solution.net_of[site] >= 0) rows[solution.net_of[site]] = row;
    std::cout << "  pins on rows " << rows[0] << " and " << rows[1] << std::endl;
    REQUIRE(rows[0] >= 0);
    REQUIRE(rows[1] >= 0);
    CHECK(std::abs(rows[0] - rows[1]) >= 2);
}

TEST_CASE("a z3 release other than the stated one is refused", "[route]") {
    std::cout << "route: z3 " << z3_version() << " linked, " << kZ3Version << " stated" << std::endl;
    CHECK_NOTHROW(require_z3_version(kZ3Version));
    CHECK_THROWS_AS(require_z3_version("4.13.2"), tavel::Error);
    CHECK_THROWS_AS(require_z3_version("4.14.3"), tavel::Error);
    CHECK_THROWS_AS(require_z3_version(""), tavel::Error);
    CHECK(z3_version() == kZ3Version);
}

TEST_CASE("a pin pad that no route can clear ends at the round count", "[route]") {
    std::cout << "route: the only pin point sits where the only met1 crossing must run" << std::endl;
    Grid grid("tavel_pad_loop", 5, 3, 2, true, 1);
    grid.terminal(0, 0, 1);
    grid.terminal(0, 4, 1);
    grid.terminal(1, 2, 0);
    grid.terminal(1, 2, 2);
    grid.problem.nets[1].needs_pin = true;
    grid.pin(1, 2, 1);
    grid.problem.limits.rounds = 40;

    // Expect the count, not an endless loop of selections
    try {
        solve(grid.problem);
        FAIL("tavel_pad_loop routed although the pad blocks the only crossing");
    } catch (const tavel::Error& error) {
        std::cout << "  " << error.what() << std::endl;
        CHECK(std::string(error.what()).find("round count of 40") != std::string::npos);
    }
}

TEST_CASE("objects that no net needs are dropped and needed ones kept", "[route]") {
    // Route one net along row 0 between columns 0 and 3
    Grid grid("tavel_prune", 5, 2, 1, true);
    grid.terminal(0, 0, 0);
    grid.terminal(0, 3, 0);
    Solution solution = solve(grid.problem);
    RuleTable rules(grid.problem);
    REQUIRE(rules.check(solution.net_of).empty());

    // Keep the routing that the router returns
    std::cout << "route: prune keeps a routing that needs every object" << std::endl;
    std::vector<int> kept = solution.net_of;
    CHECK(prune(rules, kept) == 0);
    CHECK(kept == solution.net_of);

    // Require the straight route along row 0
    for (int c = 0; c < 3; ++c) REQUIRE(solution.net_of[grid.at('h', c, 0)] == 0);
    const int column = 1;

    // Hang an li1 stub up to row 1, then a via with a met1 stub, then a met1
    // loop over the route between two vias
    const std::vector<std::vector<int>> extras = {
        {grid.at('v', column, 0), grid.at('n', column, 1)},
        {grid.at('c', column, 0), grid.at('H', column, 0)},
        {grid.at('c', column, 0), grid.at('H', column, 0), grid.at('H', column + 1, 0), grid.at('c', column + 2, 0)},
    };

    // Refuse a via that lands on li1 alone
    std::vector<int> lone = solution.net_of;
    lone[grid.at('c', column, 0)] = 0;
    std::cout << "route: a via with no met1 beside it is refused" << std::endl;
    CHECK_THAT(rules.check(lone), Catch::Matchers::ContainsSubstring("has no met1 of net n0 beside it"));

    for (const auto& extra : extras) {
        std::vector<int> loaded = solution.net_of;
        for (int object : extra) loaded[object] = 0;
        INFO(rules.check(loaded));
        REQUIRE(rules.check(loaded).empty());
        std::cout << "route: prune drops " << extra.size() << " hanging objects" << std::endl;
        CHECK(prune(rules, loaded) == (int)extra.size());
        CHECK(rules.check(loaded).empty());
        CHECK(loaded == solution.net_of);
    }
}
