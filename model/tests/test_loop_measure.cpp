// Synthetic waveforms with known answers for the loop measurements
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "loop_measure.hpp"
#include "waveform.hpp"

using namespace bident;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double vdd = 0.7;
constexpr double fref = 250e6;
constexpr double ref_period = 1.0 / fref;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr int divide = 28;

int failures = 0;

void check(bool condition, const std::string& what)
{
    if (!condition) {
        std::printf("FAIL: %s\n", what.c_str());
        ++failures;
    }
}

void check_near(double value, double expected, double tolerance, const std::string& what)
{
    const bool ok = std::abs(value - expected) <= tolerance;
    std::printf("%s %s = %.6f, expected %.6f +- %g\n", ok ? "ok  " : "FAIL", what.c_str(), value,
                expected, tolerance);
    if (!ok)
        ++failures;
}

void check_throws(const std::function<void()>& action, const std::string& what)
{
    try {
        action();
    } catch (const std::runtime_error& error) {
        std::printf("ok   %s: %s\n", what.c_str(), error.what());
        return;
    }
    std::printf("FAIL %s: no error\n", what.c_str());
    ++failures;
}

// Piecewise-linear waveform given by its corner points
using Wave = std::vector<std::pair<double, double>>;

double sample(const Wave& wave, double t)
{
    if (t <= wave.front().first)
        return wave.front().second;
    if (t >= wave.back().first)
        return wave.back().second;
    const auto after = std::lower_bound(wave.begin(), wave.end(), std::make_pair(t, -1e300));
    const auto before = after - 1;
    return before->second +
           (after->second - before->second) * (t - before->first) / (after->first - before->first);
}

// Rail-to-rail clock whose rising edges cross vdd/2 at the given times, high
// for the given share of the distance to the next rise
Wave clock(const std::vector<double>& rises, double duty, double ramp)
{
    Wave wave{{0.0, 0.0}};
    for (std::size_t k = 0; k < rises.size(); ++k) {
        const double next = (k + 1 < rises.size()) ? rises[k + 1] : rises[k] + (rises[k] - rises[k - 1]);
        const double fall = rises[k] + duty * (next - rises[k]);
        wave.push_back({rises[k] - ramp / 2, 0.0});
        wave.push_back({rises[k] + ramp / 2, vdd});
        wave.push_back({fall - ramp / 2, vdd});
        wave.push_back({fall + ramp / 2, 0.0});
    }
    return wave;
}

Wave constant(double value)
{
    return {{0.0, value}};
}

// Sample every wave on the union of their corners and a non-uniform fill grid
Table tabulate(const std::vector<std::pair<std::string, Wave>>& waves, double stop)
{
    std::vector<double> grid;
    for (const auto& named : waves)
        for (const auto& point : named.second)
            if (point.first >= 0.0 && point.first <= stop)
                grid.push_back(point.first);
    for (int k = 0; k * 7.3 * ps < stop; ++k)
        grid.push_back(k * 7.3 * ps + 2.1 * ps * std::sin(k));
    grid.push_back(stop);
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end(), [](double a, double b) { return b - a < 1e-18; }),
               grid.end());
    while (!grid.empty() && grid.front() < 0.0)
        grid.erase(grid.begin());

    Table table;
    table.names.push_back("time");
    table.columns.push_back(grid);
    for (const auto& named : waves) {
        table.names.push_back(named.first);
        std::vector<double> column;
        for (double t : grid)
            column.push_back(sample(named.second, t));
        table.columns.push_back(column);
    }
    return table;
}

std::vector<double> ref_edges(int cycles)
{
    std::vector<double> edges;
    for (int k = 0; k < cycles; ++k)
        edges.push_back(1 * ns + k * ref_period);
    return edges;
}

// Output clock locked to the reference, with optional phase modulation at
// fref and 2 fref (peak deviations in rad)
std::vector<double> clk_edges(int cycles, double beta1 = 0.0, double beta2 = 0.0)
{
    const double period = ref_period / divide;
    std::vector<double> edges;
    for (int j = 0; j < cycles * divide; ++j) {
        const double t = 1 * ns + 40 * ps + j * period;
        const double theta = beta1 * std::sin(2 * pi * fref * t + 0.7) +
                             beta2 * std::sin(4 * pi * fref * t + 2.1);
        edges.push_back(t + theta * period / (2 * pi));
    }
    return edges;
}

struct Loop {
    std::vector<double> fb_errors;
    double fb_duty = 0.5;
    Wave supply = constant(-2e-3);
    double beta1 = 0.0;
    double beta2 = 0.0;
    bool fb_silent = false;
};

LoopFigures run(const Loop& loop, int window = 20)
{
    const int cycles = static_cast<int>(loop.fb_errors.size());
    const std::vector<double> ref = ref_edges(cycles);
    std::vector<double> fb;
    for (int k = 0; k < cycles; ++k)
        fb.push_back(ref[k] + loop.fb_errors[k]);
    const double stop = ref.back() + ref_period / 2;
    const Table table = tabulate({{"v(ref)", clock(ref, 0.5, 20 * ps)},
                                  {"v(fb)", loop.fb_silent ? constant(0.0) : clock(fb, loop.fb_duty, 20 * ps)},
                                  {"v(clk)", clock(clk_edges(cycles, loop.beta1, loop.beta2), 0.5, 8 * ps)},
                                  {"i(vdd_meas)", loop.supply}},
                                 stop);
    LoopOptions options;
    options.vdd = vdd;
    options.fref = fref;
    options.window = window;
    return measure_loop(table, options);
}

// Tests

void fb_lags()
{
    const LoopFigures f = run({std::vector<double>(30, 13 * ps)});
    check_near(f.step_ps, 13.0, 0.1, "step_ps");
    check_near(f.phase_ps, 13.0, 0.1, "phase_ps");
    check_near(f.wander_ps, 0.0, 0.1, "wander_ps");
    check_near(f.fout_ghz, 7.0, 1e-6, "fout_ghz");
    // the record stops at 119 ns, after 826 clk edges
    check(f.edges_ref == 30 && f.edges_fb == 30 && f.edges_clk == 826, "edge counts");
}

void fb_leads()
{
    const LoopFigures f = run({std::vector<double>(30, -13 * ps)});
    check_near(f.step_ps, 13.0, 0.1, "step_ps");
    check_near(f.phase_ps, -13.0, 0.1, "phase_ps");
}

// e_k = 100 ps 0.95^k, so the last 20 of 60 cycles span e_40 - e_59
void decaying_step()
{
    Loop falling;
    Loop rising;
    for (int k = 0; k < 60; ++k) {
        falling.fb_errors.push_back(100 * ps * std::pow(0.95, k));
        rising.fb_errors.push_back(-100 * ps * std::pow(0.95, k));
    }
    const double wander = 100 * (std::pow(0.95, 40) - std::pow(0.95, 59));

    const LoopFigures down = run(falling);
    check_near(down.step_ps, 100.0, 0.1, "step_ps, decaying from +100");
    check_near(down.wander_ps, wander, 0.05, "wander_ps, max first");
    check(down.phase_ps > 0.0, "phase_ps positive");

    const LoopFigures up = run(rising);
    check_near(up.step_ps, 100.0, 0.1, "step_ps, decaying from -100");
    check_near(up.wander_ps, wander, 0.05, "wander_ps, min first");
    check(up.phase_ps < 0.0, "phase_ps negative");
}

void spur()
{
    Loop loop{std::vector<double>(30, 0.0)};
    loop.beta1 = 0.02;
    loop.beta2 = 0.005;
    const LoopFigures f = run(loop);
    check_near(f.spur_dbc, 20 * std::log10(0.02 / 2), 0.1, "spur_dbc, beta 0.02");
    check_near(f.spur2_dbc, 20 * std::log10(0.005 / 2), 0.1, "spur2_dbc, beta 0.005");
    check_near(f.fout_ghz, 7.0, 1e-4, "fout_ghz");

    loop.beta1 = 0.04;
    const LoopFigures doubled = run(loop);
    check_near(doubled.spur_dbc - f.spur_dbc, 20 * std::log10(2.0), 0.05, "spur_dbc step for twice beta");

    loop.beta1 = 0.0;
    loop.beta2 = 0.0;
    check(run(loop).spur_dbc < -150.0, "clean clock has no spur");
}

// A 30 % duty fb makes falling edges land 1.2 ns ahead of the ref falls, so a
// swapped polarity reads far from 13 ps.
void falling_edges_ignored()
{
    const std::vector<double> rises{1 * ns, 5 * ns, 9 * ns};
    const Wave wave = clock(rises, 0.3, 20 * ps);
    const Table table = tabulate({{"v", wave}}, 12 * ns);
    const auto edges = rising_edges(table.time(), table.column("v"), vdd / 2, 0.1 * vdd);
    check(edges.size() == 3, "three rising edges");
    for (std::size_t k = 0; k < edges.size() && k < rises.size(); ++k)
        check_near(edges[k] / ps, rises[k] / ps, 0.01, "rising edge " + std::to_string(k));

    Loop loop{std::vector<double>(30, 13 * ps)};
    loop.fb_duty = 0.3;
    check_near(run(loop).phase_ps, 13.0, 0.1, "phase_ps with 30 % duty fb");
}

// Ringing inside the band gives one edge at the last threshold crossing, and a
// record that starts inside the band gives none there.
void hysteresis()
{
    const double mid = vdd / 2;
    const Wave wave{{0.0, mid},        {50 * ps, vdd},        {100 * ps, vdd},
                    {150 * ps, 0.0},   {200 * ps, 0.0},       {210 * ps, mid + 0.02},
                    {220 * ps, mid - 0.02}, {230 * ps, mid + 0.02}, {240 * ps, mid - 0.02},
                    {250 * ps, mid},   {260 * ps, vdd},       {300 * ps, vdd},
                    {310 * ps, mid - 0.02}, {320 * ps, vdd},  {400 * ps, vdd}};
    const Table table = tabulate({{"v", wave}}, 400 * ps);
    const auto edges = rising_edges(table.time(), table.column("v"), mid, 0.1 * vdd);
    check(edges.size() == 1, "one edge through ringing, got " + std::to_string(edges.size()));
    if (!edges.empty())
        check_near(edges[0] / ps, 250.0, 0.01, "edge at the last crossing");
}

// Nearest fb edge on either side, nearer one unequal in both orders
void nearest_fb()
{
    const std::vector<double> ref{10 * ns};
    const auto before = phase_errors(ref, {9.99 * ns, 10.5 * ns}, ref_period);
    const auto after = phase_errors(ref, {9.5 * ns, 10.02 * ns}, ref_period);
    const auto none = phase_errors(ref, {7.9 * ns, 12.1 * ns}, ref_period);
    check(before[0].has_value() && after[0].has_value(), "both matched");
    if (before[0] && after[0]) {
        check_near(*before[0] / ps, -10.0, 1e-6, "earlier fb nearer");
        check_near(*after[0] / ps, 20.0, 1e-6, "later fb nearer");
    }
    check(!none[0].has_value(), "no fb within half a period");
}

void power_constant()
{
    check_near(run({std::vector<double>(30, 0.0)}).power_mw, 1.4, 1e-9, "power_mw, -2 mA");
}

// -3 mA for a quarter and +1 mA for three quarters of every ns gives 1.5 mA
// mean magnitude. The first 35 ns draw 10 mA and lie before the window, which
// opens at the ref edge at 37 ns.
void power_square()
{
    Loop loop{std::vector<double>(30, 0.0)};
    const double ramp = 1e-3 * ps;
    loop.supply = {{0.0, -10e-3}, {35 * ns, -10e-3}};
    for (int k = 35; k < 125; ++k) {
        const double t = 1 * ns + k * ns;
        loop.supply.push_back({t - ramp, loop.supply.back().second});
        loop.supply.push_back({t, -3e-3});
        loop.supply.push_back({t + 0.25 * ns - ramp, -3e-3});
        loop.supply.push_back({t + 0.25 * ns, 1e-3});
    }
    check_near(run(loop).power_mw, 0.7 * 1.5, 1e-5, "power_mw, square current");
}

void bad_inputs()
{
    const auto parse = [](const std::string& text) {
        std::istringstream in(text);
        read_table(in, "text");
    };
    check_throws([] { read_table_file("no/such/file.txt"); }, "missing file");
    check_throws([&] { parse("time v(ref)\n0 0\n1e-12 0.1x\n"); }, "non-number");
    check_throws([&] { parse("time v(ref)\n0 0\n1e-12 0.1 0.2\n"); }, "extra field");
    check_throws([&] { parse("time v(ref)\n0 0\n1e-12\n"); }, "missing field");
    check_throws([&] { parse("time v(ref)\n0 0\n1e-12 nan\n"); }, "nan");
    check_throws([&] { parse("time v(ref)\n0 0\n0 0.1\n"); }, "time not increasing");
    check_throws([&] { parse("time v(ref)\n0 0\n2e-12 0\n1e-12 0\n"); }, "time going back");
    check_throws([&] { parse(""); }, "empty file");

    std::istringstream in("time v(ref) v(fb)\n0 0 0\n1e-12 0 0\n");
    const Table table = read_table(in, "text");
    check_throws([&] { table.column("v(clk)"); }, "missing column");
    check(&table.column("V(FB)") == &table.columns[2], "column names ignore case");

    check_near(run({std::vector<double>(30, 0.0)}, 29).power_mw, 1.4, 1e-9, "longest window");
    check_throws([] { run({std::vector<double>(30, 0.0)}, 30); }, "window longer than the record");
    check_throws(
        [] {
            Loop loop{std::vector<double>(30, 0.0)};
            loop.fb_silent = true;
            run(loop);
        },
        "no fb edge at all");
    check_throws(
        [] {
            std::vector<double> errors(30, 0.0);
            errors[20] = 2.5 * ns;
            run({errors});
        },
        "ref edge without fb edge in the window");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, std::function<void()>> tests{
        {"fb_lags", fb_lags},
        {"fb_leads", fb_leads},
        {"decaying_step", decaying_step},
        {"spur", spur},
        {"falling_edges_ignored", falling_edges_ignored},
        {"hysteresis", hysteresis},
        {"nearest_fb", nearest_fb},
        {"power_constant", power_constant},
        {"power_square", power_square},
        {"bad_inputs", bad_inputs},
    };
    if (argc != 2 || tests.count(argv[1]) == 0) {
        std::fprintf(stderr, "usage: test_loop_measure NAME\n");
        return 2;
    }
    try {
        tests.at(argv[1])();
    } catch (const std::exception& error) {
        std::printf("FAIL: %s\n", error.what());
        ++failures;
    }
    return failures == 0 ? 0 : 1;
}
