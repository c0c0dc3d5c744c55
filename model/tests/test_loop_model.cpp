// Unit tests of the loop model, its parameters and its measurements
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "loop_model.hpp"
#include "model_measure.hpp"
#include "params.hpp"

using namespace bident;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string cases_dir;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void check(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure(what);
}

void near(double value, double expected, double tolerance, const std::string& what)
{
    if (!(std::abs(value - expected) <= tolerance)) {
        char text[256];
        std::snprintf(text, sizeof text, "%s: %.6g, expected %.6g within %.3g", what.c_str(),
                      value, expected, tolerance);
        throw Failure(text);
    }
}

template <typename Body>
void throws(Body body, const std::string& what)
{
    try {
        body();
    } catch (const Failure&) {
        throw;
    } catch (const std::exception&) {
        return;
    }
    throw Failure(what + " did not throw");
}

Params synthetic()
{
    return Params::read(cases_dir + "/model_synthetic.params");
}

// Flat pumps and a fast vr pole, so the loop equation is the whole story
Params simple_loop(double crossover, double zero, int m)
{
    Params p = synthetic();
    const double n = 2.0 * (7 + m);
    for (int b = 0; b < band_count; ++b)
        for (std::size_t k = 0; k < p.vi_grid.size(); ++k) {
            p.ki[b][k] = 2e12;
            p.tau_r[b][k] = 1e-12;
            p.itrk[b][k] = 100e-6;
        }
    p.pump_itrk = {100e-6};
    p.net_charge_itrk = {100e-6};
    p.net_charge_vi = {0.35};
    p.int_net_charge = {0.0};
    p.prop_net_charge = {0.0};
    const double ip = 2.0 * pi * crossover * n / 2e12;
    for (int t = 0; t < trim_count; ++t) {
        p.ip_ratio[t] = {ip / 100e-6};
        p.ii_ratio[t] = {0.0};
    }
    if (zero > 0.0) {
        // wz = gvi Ii / (CI Ip) with gvi = dF/dvi / KI at band 9, mid window
        const double gvi = p.frequency_slope(9, 0.35) / 2e12;
        const double ii = 2.0 * pi * zero * p.ci * ip / gvi;
        for (int t = 0; t < trim_count; ++t)
            p.ii_ratio[t] = {ii / 100e-6};
    }
    return p;
}

// Parameters

void test_params_read()
{
    const Params p = synthetic();
    check(p.generated_by.rfind("# Synthetic", 0) == 0, "first line kept");
    near(p.fref, 250e6, 0, "fref");
    near(p.vi_grid.size(), 8, 0, "grid points");
    const double f0 = 2.9e9 * std::pow(1.075, 9);
    near(p.frequency(9, 0.26), f0 * 1.06, 1e3, "table point");
    near(p.frequency(9, 0.29), f0 * 1.09, 1e3, "between points");
    near(p.frequency(9, 0.65), f0 * 1.45, 1e3, "extrapolated above the grid");
    near(p.prop_current(9, 3, 0.26), 40e-6 * f0 * 1.06 / 3.5e9 * 7.94 * 8 / 8.5, 1e-9,
         "Ip at trim 3");
    near(p.int_current(9, 7, 0.26), 40e-6 * f0 * 1.06 / 3.5e9 * 0.17 * 12 / 8.5, 1e-10,
         "Ii at trim 7");

    Params scaled = p;
    scaled.scale_tuning(0.5);
    near(scaled.frequency(9, 0.26), 0.5 * p.frequency(9, 0.26), 1.0, "scaled tuning");
    scaled.scale_proportional(1.3);
    near(scaled.prop_current(9, 3, 0.3), 1.3 * p.prop_current(9, 3, 0.3), 1e-12, "scaled Ip");
}

void test_params_round_trip()
{
    Params p = synthetic();
    p.generated_by = "# round trip";
    const std::string path = "round_trip.params";
    p.write(path);
    const Params q = Params::read(path);
    near(q.frequency(4, 0.33), p.frequency(4, 0.33), 1e-3, "frequency after write");
    near(q.overlap, p.overlap, 1e-18, "overlap after write");
    near(q.viwin_low, 0.207, 1e-12, "low threshold after write");
    near(q.viwin_high, 0.491, 1e-12, "high threshold after write");
    near(q.ii_ratio[5][0], p.ii_ratio[5][0], 1e-9, "ii ratio after write");
    near(q.int_charge(9, 0.35), p.int_charge(9, 0.35), 1e-24, "integral net charge after write");
    near(q.prop_charge(9, 0.35), p.prop_charge(9, 0.35), 1e-24,
         "proportional net charge after write");
}

void test_params_bad()
{
    throws([] { Params::read(cases_dir + "/model_no_such_file.params"); }, "missing file");
    throws([] { Params::read(cases_dir + "/model_missing_key.params"); }, "missing key");
    throws([] { Params::read(cases_dir + "/model_short_array.params"); }, "short array");
    throws([] { Params::read(cases_dir + "/model_garbled.params"); }, "garbled number");
    throws([] { ParameterFile::parse("fref_hz = 1\n", "text"); }, "no generator line");
    throws([] { ParameterFile::parse("# x\nfref_hz 1\n", "text"); }, "line without =");
    throws([] { ParameterFile::parse("# x\na = 1\na = 2\n", "text"); }, "key twice");
}

void test_params_one_band()
{
    const Params full = synthetic();
    const Params one = Params::read(cases_dir + "/model_synthetic_band9.params");
    check(one.has_band(9) && !one.has_band(8) && !one.all_bands(), "only band 9 fitted");
    near(one.frequency(9, 0.33), full.frequency(9, 0.33), 1e-3, "band 9 as in the full set");
    throws([&one] { one.frequency(8, 0.33); }, "look-up in a band not fitted");

    std::ifstream in(cases_dir + "/model_synthetic_band9.params");
    std::string text, line;
    while (std::getline(in, line))
        if (line.rfind("ki_hz_per_a.09", 0) != 0)
            text += line + "\n";
    throws([&text] { Params::from(ParameterFile::parse(text, "text")); },
           "a band without its gain row");
}

// The ring's table is a cubic Hermite through its points: exact at each point,
// exact for a parabola on the inner segments, with the slope its derivative,
// and straight past the ends.
void test_frequency_curve()
{
    Params p = synthetic();
    const auto parabola = [](double v) { return 5e9 + 8e9 * v - 6e9 * v * v; };
    const auto rise = [](double v) { return 8e9 - 12e9 * v; };
    for (std::size_t k = 0; k < p.vi_grid.size(); ++k)
        p.freq[9][k] = parabola(p.vi_grid[k]);
    for (std::size_t k = 0; k < p.vi_grid.size(); ++k)
        near(p.frequency(9, p.vi_grid[k]), parabola(p.vi_grid[k]), 1.0, "through each point");
    for (std::size_t k = 1; k + 2 < p.vi_grid.size(); ++k) {
        const double v = 0.5 * (p.vi_grid[k] + p.vi_grid[k + 1]);
        near(p.frequency(9, v), parabola(v), 1.0, "a parabola on an inner segment");
        near(p.frequency_slope(9, v), rise(v), 1e3, "slope of a parabola on an inner segment");
    }
    const double front = p.vi_grid[0], second = p.vi_grid[1];
    const double secant = (parabola(second) - parabola(front)) / (second - front);
    near(p.frequency(9, front - 0.01), parabola(front) - 0.01 * secant, 1.0,
         "straight below the table");
}

// A parameter set of tests/cases with the lines that start with each name replaced
Params edited(const std::map<std::string, std::string>& replacements,
              const std::string& file = "model_synthetic.params")
{
    std::ifstream in(cases_dir + "/" + file);
    std::string text, line;
    while (std::getline(in, line)) {
        for (const auto& [name, replacement] : replacements)
            if (line.rfind(name + " ", 0) == 0)
                line = replacement;
        text += line + "\n";
    }
    return Params::from(ParameterFile::parse(text, "edited"));
}

void test_params_net_charge()
{
    for (const char* name :
         {"int_net_charge_c", "prop_net_charge_c", "net_charge_vi_v", "net_charge_itrk_a"})
        throws([name] { edited({{name, ""}}); }, std::string("a file without ") + name);
    throws([] { edited({{"int_net_charge_c", "int_net_charge_c = 1e-18 2e-18"}}); },
           "more charges than points");
    throws([] { edited({{"net_charge_vi_v", "net_charge_vi_v = 0.2 0.35 0.5"}}); },
           "fewer charges than points");
    throws([] {
        edited({{"net_charge_vi_v", "net_charge_vi_v = 0.35 0.35"},
                {"int_net_charge_c", "int_net_charge_c = 1e-18 2e-18"}});
    }, "points not rising");

    // one value holds everywhere, three are interpolated and held at their ends
    const Params one = synthetic();
    near(one.int_charge(9, 0.1), 6.4e-18, 1e-30, "one value below");
    near(one.int_charge(9, 0.6), 6.4e-18, 1e-30, "one value above");
    const Params three = edited({{"net_charge_vi_v", "net_charge_vi_v = 0.2 0.35 0.5"},
                                 {"int_net_charge_c", "int_net_charge_c = 10e-18 20e-18 -40e-18"}});
    near(three.int_charge(9, 0.275), 15e-18, 1e-30, "between the first two");
    near(three.int_charge(9, 0.45), -20e-18, 1e-30, "between the last two");
    near(three.int_charge(9, 0.1), 10e-18, 1e-30, "held below");
    near(three.int_charge(9, 0.6), -40e-18, 1e-30, "held above");
}

// Open loop and steps

void test_open_loop_divider()
{
    // hold high and vi at vlow: the ring runs free at F(band, vlow), fb every N cycles
    const Params p = synthetic();
    for (int m : {0, 7}) {
        LoopModel model(p);
        model.preset(Codes{6, 3, m, true}, p.vlow);
        model.set_first_reference(1e-9);
        model.run_until(200e-9);
        const auto& fb = model.fb_edges();
        check(fb.size() > 10, "fb edges in open loop");
        const double period = (fb.back() - fb[2]) / static_cast<double>(fb.size() - 3);
        const double expected = 2.0 * (7 + m) / p.frequency(6, p.vlow);
        near(period, expected, 1e-6 * expected, "fb period m = " + std::to_string(m));
    }
}

void test_step_sign()
{
    // a step that moves ref earlier leaves fb late, so up wins and vi rises
    const Params p = synthetic();
    const auto vi = channel_vi(p, 9, 28 * p.fref);
    check(vi.has_value(), "band 9 covers 7 GHz");
    LoopModel model(p);
    model.preset(Codes{9, 3, 7, false}, *vi);
    model.set_first_reference(4e-9);
    model.align_fb(4e-9);
    model.phase_step(1.0e-6, 100e-12);
    model.run_until(1.2e-6);
    const LockTrace trace = lock_trace(model);
    std::size_t k = 0;
    while (model.ref_nominal()[k] < 1.0e-6)
        ++k;
    check(trace.error[k].has_value(), "fb near the stepped edge");
    near(*trace.error[k] - *trace.error[k - 1], 100e-12, 2e-12, "error jump at the step");
    check(model.vi() > *vi + 1e-4, "vi rises after a lagging step");

    // and the other way
    LoopModel back(p);
    back.preset(Codes{9, 3, 7, false}, *vi);
    back.set_first_reference(4e-9);
    back.align_fb(4e-9);
    back.phase_step(1.0e-6, -100e-12);
    back.run_until(1.2e-6);
    check(back.vi() < *vi - 1e-4, "vi falls after a leading step");
}

void test_frequency_change()
{
    // a 1 % faster reference needs vi where the band runs 1 % faster
    const Params p = synthetic();
    const auto vi = channel_vi(p, 9, 28 * p.fref);
    const auto target = channel_vi(p, 9, 28 * p.fref * 1.01);
    check(vi && target, "band 9 covers both");
    LoopModel model(p);
    model.preset(Codes{9, 3, 7, false}, *vi);
    model.set_first_reference(4e-9);
    model.align_fb(4e-9);
    model.frequency_change(0.5e-6, p.fref * 1.01);
    model.run_until(6e-6);
    near(model.vi(), *target, 1e-3, "vi after the frequency change");
}

// Settled state with net charge

Params with_charges(double integral, double proportional)
{
    Params p = synthetic();
    p.net_charge_vi = {0.35};
    p.int_net_charge = {integral};
    p.prop_net_charge = {proportional};
    return p;
}

void test_net_current_offset()
{
    // 20 nA into CI: fb must lead by 20 nA Tref / Ii (6.25 ps) for dn to take it back
    const Codes codes{9, 3, 7, false};
    const auto vi = channel_vi(synthetic(), 9, 28 * 250e6);
    check(vi.has_value(), "band 9 covers 7 GHz");
    for (double current : {20e-9, -20e-9}) {
        const Params p = with_charges(current * 4e-9, 0.0);
        const SettledState state = settle(p, codes, *vi);
        const double expected = -current * 4e-9 / p.int_current(9, 3, state.vi);
        near(expected, current > 0 ? -6.25e-12 : 6.25e-12, 0.1e-12, "expected offset");
        near(state.offset, expected, 0.03 * std::abs(expected), "settled offset");
        near(static_offset_formula(p, codes, state.vi), expected, 1e-18, "offset formula");
        near(state.prop_charge, p.prop_current(9, 3, state.vi) * state.offset, 1e-21,
             "proportional charge at the offset");
        check(state.vi > p.window_low && state.vi < p.window_high, "vi inside its window");
    }

    // a charge that falls with vi is taken where vi settles
    Params p = with_charges(0.0, 0.0);
    p.net_charge_vi = {0.2, 0.5};
    p.int_net_charge = {160e-18, -80e-18};
    const SettledState state = settle(p, codes, *vi);
    const double expected = -p.int_charge(9, state.vi) / p.int_current(9, 3, state.vi);
    near(state.offset, expected, 0.03 * std::abs(expected), "offset at the settled vi");
}

void test_prop_net_charge()
{
    // 10 fC a cycle into vr is 2.5 uA more in the ring's sources, so vi settles
    // where the table runs KI times that slower, with no phase offset
    const Codes codes{9, 3, 7, false};
    const Params p = with_charges(0.0, 10e-15);
    const auto vi = channel_vi(p, 9, 28 * p.fref);
    const SettledState state = settle(p, codes, *vi);
    const double shift = -p.ring_gain(9, *vi) * 10e-15 * p.fref / p.frequency_slope(9, *vi);
    near(state.vi - *vi, shift, 0.03 * std::abs(shift), "vi shift");
    near(state.offset, 0.0, 0.01e-12, "no offset");

    // sideband of a known charge: 20 log10(KI q / |1 + j 2 pi fref tauR|)
    near(spur_dbc(p, codes, 0.35, 1e-15), -56.648, 0.005, "spur of 1 fC");
    near(state.spur_dbc, -36.648, 0.01, "spur of 10 fC");
    check(spur_dbc(p, codes, 0.35, -1e-15) == spur_dbc(p, codes, 0.35, 1e-15), "either sign");
    near(spur_dbc(p, codes, 0.35, 0.0), -246.02, 0.01, "no charge reads at the floor");
}

void test_net_charge_by_band()
{
    // -60 aC at band 0's current and -20 aC at band 15's, both at 0.35 V
    const Params p = Params::read(cases_dir + "/model_synthetic_two_charges.params");
    near(p.int_charge(0, 0.35), -60e-18, 1e-30, "band 0 at its point");
    near(p.int_charge(15, 0.35), -20e-18, 1e-30, "band 15 at its point");
    near(p.prop_charge(0, 0.35), 1e-15, 1e-27, "proportional at band 0");
    near(p.prop_charge(15, 0.35), 3e-15, 1e-27, "proportional at band 15");
    const double share = (p.tracking(7, 0.35) - p.net_charge_itrk[0]) /
                         (p.net_charge_itrk[1] - p.net_charge_itrk[0]);
    check(share > 0.2 && share < 0.5, "band 7 lies between the points");
    near(p.int_charge(7, 0.35), -60e-18 + 40e-18 * share, 1e-30, "band 7 on its current");
    near(p.prop_charge(7, 0.35), 1e-15 + 2e-15 * share, 1e-27, "proportional at band 7");
    near(p.int_charge(0, 0.12), -60e-18, 1e-30, "held below band 0's current");
    near(p.int_charge(15, 0.58), -20e-18, 1e-30, "held above band 15's current");

    // each channel settles at its own band's offset
    const std::pair<int, int> channels[] = {{0, 0}, {10, 7}};
    std::vector<double> offsets;
    for (const auto& [band, m] : channels) {
        const Codes codes{band, 3, m, false};
        const auto vi = channel_vi(p, band, 2.0 * (7 + m) * p.fref);
        check(vi.has_value(), "band " + std::to_string(band) + " covers channel m = " +
                                  std::to_string(m));
        const SettledState state = settle(p, codes, *vi);
        const double expected = -p.int_charge(band, state.vi) / p.int_current(band, 3, state.vi);
        near(state.offset, expected, 0.03 * std::abs(expected), "settled offset");
        near(static_offset_formula(p, codes, state.vi), expected, 1e-18, "offset formula");
        offsets.push_back(state.offset);
    }
    check(offsets[0] > 1.5 * offsets[1] && offsets[1] > 0, "the low channel's offset is larger");

    // one charge a point, rising points, numbers only
    const auto with = [](const std::map<std::string, std::string>& lines) {
        return edited(lines, "model_synthetic_two_charges.params");
    };
    throws([&] { with({{"net_charge_itrk_a", ""}}); }, "no itrk points");
    throws([&] { with({{"net_charge_itrk_a", "net_charge_itrk_a = 3.8e-05 1.1e-04x"}}); },
           "a garbled itrk point");
    throws([&] { with({{"net_charge_itrk_a", "net_charge_itrk_a = 1.1e-04 3.8e-05"}}); },
           "itrk points falling");
    throws([&] { with({{"net_charge_itrk_a", "net_charge_itrk_a = 0 1.1e-04"}}); },
           "an itrk point at zero");
    throws([&] { with({{"int_net_charge_c", "int_net_charge_c = -60e-18"}}); },
           "one integral charge for two points");
    throws([&] { with({{"prop_net_charge_c", "prop_net_charge_c = 1e-15 3e-15 5e-15"}}); },
           "three proportional charges for two points");
    throws([&] { with({{"prop_net_charge_c", "prop_net_charge_c = 1e-15 3e-15a"}}); },
           "a garbled proportional charge");
    const Params grid =
        with({{"net_charge_vi_v", "net_charge_vi_v = 0.2 0.5"},
              {"int_net_charge_c", "int_net_charge_c = -80e-18 -40e-18 -30e-18 -10e-18"}});
    near(grid.int_charge(0, 0.35), -60e-18, 1e-30, "band 0 over vi");
    near(grid.int_charge(15, 0.35), -20e-18, 1e-30, "band 15 over vi");
}

// Closed-loop response

void test_formula_first_order()
{
    // no integral path and no pole: H = wc / (s + wc), -3 dB at the crossover
    const Params p = simple_loop(2e6, 0.0, 7);
    const Codes codes{9, 3, 7, false};
    const Response r = formula_response(p, codes, 0.35);
    near(r.bandwidth, 2e6, 2e6 * 1e-3, "first-order bandwidth");
    near(r.peaking_db, 0.0, 1e-3, "first-order peaking");
}

void test_formula_second_order()
{
    // type II without pole: wn^2 = wc wz, 2 zeta wn = wc
    const double fc = 6.5e6, fz = 0.6e6;
    const Params p = simple_loop(fc, fz, 7);
    const Codes codes{9, 3, 7, false};
    const double wn = 2.0 * pi * std::sqrt(fc * fz);
    const double zeta = 2.0 * pi * fc / (2.0 * wn);
    const double a = 2.0 * zeta * zeta + 1.0;
    const double expected = wn * std::sqrt(a + std::sqrt(a * a + 1.0)) / (2.0 * pi);
    const Response r = formula_response(p, codes, 0.35);
    near(r.bandwidth, expected, expected * 2e-3, "second-order bandwidth");
    check(r.peaking_db > 0.1, "a type-II loop peaks");
}

void test_model_first_order()
{
    // the event-driven loop with the proportional path alone, far below fref
    const Params p = simple_loop(1e6, 0.0, 7);
    const Codes codes{9, 3, 7, false};
    const auto vi = channel_vi(p, 9, 28 * p.fref);
    check(vi.has_value(), "channel inside band 9");
    const Response r = model_response(p, codes, *vi);
    near(r.bandwidth, 1e6, 0.04e6, "event-driven first-order bandwidth");
    check(r.peaking_db < 0.1, "first-order loop does not peak");
    const double half = modulation_gain(p, codes, *vi, 1e6 / std::sqrt(3.0));
    near(half, std::sqrt(0.75), 0.02, "gain at fc / sqrt(3)");
}

void test_model_follows_gain()
{
    // twice the proportional gain, about twice the bandwidth
    const Params p = simple_loop(1e6, 0.0, 7);
    Params doubled = p;
    doubled.scale_proportional(2.0);
    const Codes codes{9, 3, 7, false};
    const auto vi = channel_vi(p, 9, 28 * p.fref);
    const double ratio = model_response(doubled, codes, *vi).bandwidth /
                         model_response(p, codes, *vi).bandwidth;
    near(ratio, 2.0, 0.1, "bandwidth ratio");
}

void test_response_search()
{
    // a known curve: first-order at 3 MHz, and one that peaks 6 dB at 2 MHz
    const Response first = closed_loop_response(
        [](double f) { return 1.0 / std::sqrt(1.0 + (f / 3e6) * (f / 3e6)); }, 0.1e6, 100e6);
    near(first.bandwidth, 3e6, 3e3, "first-order search");
    near(first.peaking_db, 0.0, 1e-9, "no peaking");
    const Response peaked = closed_loop_response(
        [](double f) {
            const double x = f / 2e6;
            return x < 1.0 ? 1.0 + x : 2.0 / std::pow(x, 2.0);
        },
        0.1e6, 100e6);
    near(peaked.peaking_db, 20.0 * std::log10(2.0), 0.01, "peak found");
    near(peaked.bandwidth, 2e6 * std::sqrt(2.0 * std::sqrt(2.0)), 2e3, "-3 dB above the peak");
    throws([] { closed_loop_response([](double) { return 1.0; }, 1e6, 10e6); },
           "a flat curve has no bandwidth");
}

// Worst cases

void test_worst_lock_order()
{
    LockResult fast, slow, none;
    fast.locked = slow.locked = true;
    fast.time = 1.0e-6;
    slow.time = 2.5e-6;
    const LockSummary a = worst_lock({fast, slow}, 10e-6);
    const LockSummary b = worst_lock({slow, fast}, 10e-6);
    near(a.worst_time, 2.5e-6, 0, "worst of fast, slow");
    near(b.worst_time, 2.5e-6, 0, "worst of slow, fast");
    check(a.worst_index == 1 && b.worst_index == 0, "worst channel index");
    const LockSummary c = worst_lock({fast, none}, 10e-6);
    const LockSummary d = worst_lock({none, fast}, 10e-6);
    near(c.worst_time, 10e-6, 0, "no lock counts as the run");
    near(d.worst_time, 10e-6, 0, "no lock first counts as the run");
    check(!c.all_locked && !d.all_locked, "all_locked low");
}

void test_bandwidth_summary_order()
{
    const CaseFigures low{6.5e6, 0.5, 6.0e6};
    const CaseFigures high{11e6, 1.5, 12.1e6};
    for (const auto& cases : {std::vector<CaseFigures>{low, high},
                              std::vector<CaseFigures>{high, low}}) {
        const BandwidthSummary s = summarize(cases);
        near(s.bandwidth_min, 6.5e6, 0, "bandwidth min");
        near(s.bandwidth_max, 11e6, 0, "bandwidth max");
        near(s.peaking_db, 1.5, 0, "peaking max");
        near(s.formula_min, 6.0e6, 0, "formula min");
        near(s.formula_max, 12.1e6, 0, "formula max");
        near(s.formula_difference, 0.1, 1e-12, "largest relative difference");
    }
}

// Lock time of known responses

LockTrace decaying(double start, double tau, double final_error)
{
    LockTrace trace;
    for (int k = 0; k < 2000; ++k) {
        const double t = 4e-9 * k;
        trace.time.push_back(t);
        trace.error.push_back(final_error + start * std::exp(-t / tau));
        trace.frequency_error.push_back(0.0);
    }
    trace.final_vi = 0.35;
    trace.final_locked = true;
    return trace;
}

void test_lock_known()
{
    // 100 ps decaying with 200 ns settles within 5 ps at 200 ns ln 20
    const double expected = 200e-9 * std::log(20.0);
    LockLimits limits;
    for (double start : {100e-12, -100e-12}) {
        const LockResult r = lock_time(decaying(start, 200e-9, 2e-12), limits);
        check(r.locked, "decaying trace locks");
        check(r.time >= expected && r.time < expected + 4e-9, "lock time of the decay");
        near(r.static_error, 2e-12, 1e-15, "static error");
    }

    // frequency settling later than the phase sets the time
    LockTrace late = decaying(100e-12, 200e-9, 2e-12);
    for (std::size_t k = 0; k < late.time.size(); ++k)
        late.frequency_error[k] = late.time[k] < 1.5e-6 ? 150e-6 : 50e-6;
    const LockResult r = lock_time(late, limits);
    check(r.locked && r.time >= 1.5e-6 && r.time < 1.5e-6 + 4e-9, "frequency sets the time");
}

// Ring 1 % fast at 4 ns samples with two bumps, 3 % over one interval and 2 % over another
void test_peak_frequency_error()
{
    const double target = 5e9;
    for (bool higher_first : {true, false}) {
        std::vector<double> time, cycles;
        double count = 0.0;
        for (int k = 0; k < 20; ++k) {
            time.push_back(4e-9 * k);
            cycles.push_back(count);
            double rate = 1.01;
            if (k == 5)
                rate = higher_first ? 1.03 : 1.02;
            if (k == 12)
                rate = higher_first ? 1.02 : 1.03;
            count += rate * target * 4e-9;
        }
        const auto errors = interval_frequency_errors(time, cycles, target);
        check(errors.size() == 19, "one error an interval");
        near(errors[0], 0.01, 1e-12, "steady 1 %");
        near(peak_frequency_error(time, cycles, 0, 19, target), 0.03, 1e-12, "largest bump");
        near(peak_frequency_error(time, cycles, 0, 5, target), 0.01, 1e-12,
             "the range stops short of the bump");
        near(peak_frequency_error(time, cycles, 6, 19, target), higher_first ? 0.02 : 0.03,
             1e-12, "the range starts after the first bump");
    }

    const std::vector<double> time = {0.0, 1e-9, 2e-9};
    const std::vector<double> cycles = {0.0, 5.0, 10.0};
    near(peak_frequency_error(time, cycles, 0, 2, 2.5e9), 1.0, 1e-12, "twice the target");
    near(peak_frequency_error(time, cycles, 0, 2, 10e9), -0.5, 1e-12, "half the target");
    throws([&] { peak_frequency_error(time, cycles, 1, 1, 5e9); }, "empty range");
    throws([&] { peak_frequency_error(time, cycles, 0, 3, 5e9); }, "range past the samples");
    throws([&] { interval_frequency_errors(time, {0.0, 5.0}, 5e9); }, "lengths differ");
    throws([&] { interval_frequency_errors({0.0, 2e-9, 1e-9}, cycles, 5e9); }, "time backwards");
    throws([&] { interval_frequency_errors(time, {0.0, std::nan(""), 10.0}, 5e9); },
           "cycles not a number");
    throws([&] { interval_frequency_errors(time, cycles, 0.0); }, "no target");
}

// Held, closed and locked stretches at 4 ns, a 10 % fast held cycle, bumps of 3 and 2 %
// after the close and 5 % after the lock, and a band step up after the close
std::vector<RefSample> acquisition_samples(bool higher_first, bool locks)
{
    const double target = 5e9;
    std::vector<RefSample> samples;
    double count = 0.0;
    for (int k = 0; k < 12; ++k) {
        RefSample s;
        s.time = 4e-9 * k;
        s.ring_cycles = count;
        s.hold = k <= 3;
        s.locked = locks && k >= 9;
        s.band = k < 2 ? 8 : (k < 7 ? 4 : 5);
        samples.push_back(s);

        double rate = 0.995;
        if (k == 1)
            rate = 1.10;
        if (k == 5)
            rate = higher_first ? 1.03 : 1.02;
        if (k == 6)
            rate = higher_first ? 1.02 : 1.03;
        if (k == 9)
            rate = 1.05;
        count += rate * target * 4e-9;
    }
    return samples;
}

void test_acquisition()
{
    for (bool higher_first : {true, false}) {
        const Acquisition a = acquisition(acquisition_samples(higher_first, true), 5e9);
        check(a.close == 3, "closes in interval 3");
        check(a.lock && *a.lock == 8, "locked rises in interval 8");
        near(a.peak, 0.03, 1e-12, "peak over the channel before lock");
        near(a.peak_locked, 0.05, 1e-12, "peak over the channel after the lock rise");
        check(a.band_closed == 4 && a.band_final == 5, "closed in band 4, ends in 5");
        check(a.band_steps == 1, "one step after the close, none counted in the search");
        check(a.lock_rises == 1, "one lock rise");
    }

    // without lock the peak runs to the end
    const Acquisition open = acquisition(acquisition_samples(true, false), 5e9);
    check(!open.lock && open.lock_rises == 0, "no lock");
    near(open.peak, 0.05, 1e-12, "peak to the end without lock");

    std::vector<RefSample> held = acquisition_samples(true, true);
    for (RefSample& s : held)
        s.hold = true;
    throws([&] { acquisition(held, 5e9); }, "never closes");
    throws([&] { acquisition(acquisition_samples(true, true), 0.0); }, "no channel");
    throws([&] { acquisition({}, 5e9); }, "no samples");
}

void test_lock_refused()
{
    LockLimits limits;
    check(!lock_time(decaying(100e-12, 200e-9, 20e-12), limits).locked,
          "static error over 15 ps");
    LockTrace outside = decaying(100e-12, 200e-9, 2e-12);
    outside.final_vi = 0.55;
    check(!lock_time(outside, limits).locked, "vi above its window");
    LockTrace unlocked = decaying(100e-12, 200e-9, 2e-12);
    unlocked.final_locked = false;
    check(!lock_time(unlocked, limits).locked, "locked low");
    LockTrace slow = decaying(100e-12, 4e-6, 2e-12);
    check(!lock_time(slow, limits).locked, "still settling at the end");
    LockTrace gap = decaying(100e-12, 200e-9, 2e-12);
    gap.error[gap.error.size() - 3].reset();
    check(!lock_time(gap, limits).locked, "missing fb edge at the end");
}

// Agreement

Series exponential(double tau, double step, double vi_move)
{
    Series s;
    for (int k = 0; k < 60; ++k) {
        const double t = 10e-9 + 4e-9 * k;
        s.time.push_back(t);
        s.error.push_back(step * std::exp(-(t - 10e-9) / tau));
        s.vi.push_back(0.35 + vi_move * (1.0 - std::exp(-(t - 10e-9) / tau)));
    }
    return s;
}

void test_compare_known()
{
    const Series transistors = exponential(20e-9, 100e-12, 10e-3);
    near(compare_series(transistors, transistors, 100e-12).worst_pct, 0.0, 1e-12,
         "a series agrees with itself");
    const Agreement slower = compare_series(transistors, exponential(25e-9, 100e-12, 10e-3),
                                            100e-12);
    near(slower.t50_pct, 25.0, 1.5, "t50 of a 25 % slower decay");
    near(slower.t10_pct, 25.0, 1.5, "t10 of a 25 % slower decay");
    const Agreement vi = compare_series(transistors, exponential(20e-9, 100e-12, 12e-3), 100e-12);
    near(vi.vi_pct, 20.0, 0.01, "vi moving 20 % further");
    near(vi.worst_pct, 20.0, 0.01, "worst is the vi share");
    const Agreement flipped =
        compare_series(transistors, exponential(20e-9, 100e-12, -10e-3), 100e-12);
    near(flipped.vi_pct, 200.0, 0.01, "vi moving the wrong way");
}

void test_agreement_gain()
{
    // the model against itself, then with 30 % more proportional gain
    const Params p = synthetic();
    const Codes codes{9, 3, 7, false};
    const auto open = channel_vi(p, 9, 28 * p.fref);
    Series start;
    start.time = {20e-9};
    start.error = {100e-12};
    start.vi = {*open - 1e-3};
    for (int k = 1; k < 150; ++k) {
        start.time.push_back(20e-9 + 4e-9 * k);
        start.error.push_back(0.0);
        start.vi.push_back(0.0);
    }
    const Series reference = model_series(p, codes, start);
    const Agreement itself = compare_series(reference, model_series(p, codes, reference), 100e-12);
    near(itself.worst_pct, 0.0, 0.5, "model against itself");

    Params stronger = p;
    stronger.scale_proportional(1.3);
    const Agreement off =
        compare_series(reference, model_series(stronger, codes, reference), 100e-12);
    std::printf("agreement with 1.3 Ip: %.1f %%\n", off.worst_pct);
    check(off.worst_pct > 20.0, "30 % more proportional gain shows");
}

// Holds fixed codes with the loop closed and keeps what the comparators told it
class ComparatorProbe : public ControlLogic {
public:
    explicit ComparatorProbe(std::vector<std::pair<bool, bool>>& seen) : seen_(seen) {}
    void reset(bool) override {}
    void ref_edge(bool rising, bool vi_lo, bool vi_hi) override
    {
        if (rising)
            seen_.emplace_back(vi_lo, vi_hi);
    }
    void fb_edge() override {}
    void write(int, int) override {}
    int read(int) override { return 0; }
    LogicOutputs outputs() const override { return LogicOutputs{9, 3, 7, false, false, false}; }

private:
    std::vector<std::pair<bool, bool>>& seen_;
};

void test_comparator_thresholds()
{
    // No integral current, so vi stays where it is put. The synthetic set's thresholds
    // sit 7 and 9 mV inside the window, and the flags must follow them, not its edges.
    const Params p = simple_loop(5e6, 0.0, 7);
    check(p.viwin_low > p.window_low + 5e-3 && p.viwin_high < p.window_high - 5e-3,
          "thresholds inside the window");
    const struct {
        double vi;
        bool low;
        bool high;
    } points[] = {{0.5 * (p.window_low + p.viwin_low), true, false},
                  {p.viwin_low + 1e-3, false, false},
                  {p.viwin_high - 1e-3, false, false},
                  {0.5 * (p.viwin_high + p.window_high), false, true}};
    for (const auto& point : points) {
        std::vector<std::pair<bool, bool>> seen;
        LoopModel model(p);
        model.preset(Codes{9, 3, 7, false}, point.vi);
        model.attach_logic(std::make_unique<ComparatorProbe>(seen));
        model.set_first_reference(4e-9);
        model.run_until(40e-9);
        near(model.vi(), point.vi, 1e-9, "vi held");
        check(seen.size() > 3, "reference edges reached the logic");
        // the first edge reads the flags from before any sample
        for (std::size_t k = 1; k < seen.size(); ++k)
            check(seen[k].first == point.low && seen[k].second == point.high,
                  "flags at vi " + std::to_string(point.vi));
    }
}

// With the logic

void test_cold_start()
{
    check(verilated_logic_available(), "model built with the logic");
    const Params p = synthetic();
    const LockResult r = cold_start_lock(p, 7, 8e-6);
    check(r.locked, "cold start locks: " + r.reason);
    check(r.time > 0.5e-6 && r.time < 3e-6, "lock time in range");
}

// A start delay holds the reference back at 51 ns: the edge due at 52 ns comes late by
// the delay and the rest follow at the reference's period.
void test_start_delay()
{
    const Params p = synthetic();
    const double period = 1.0 / p.fref;
    const double delay = 2.5e-9;
    const LoopModel late = cold_start_model(p, 7, 0.5e-6, {}, delay);
    const auto& edges = late.ref_edges();
    const auto resumed = std::find_if(edges.begin(), edges.end(),
                                      [](double t) { return t > 51e-9; });
    check(resumed != edges.end() && resumed + 1 != edges.end(), "edges after the hold-back");
    near(*(resumed - 1), 48e-9, 1e-15, "last edge before the hold-back");
    near(*resumed, 52e-9 + delay, 1e-15, "first edge comes late by the delay");
    near(*(resumed + 1) - *resumed, period, 1e-15, "then at the reference's period");

    const LoopModel plain = cold_start_model(p, 7, 0.5e-6);
    near(plain.ref_edges()[12], 52e-9, 1e-15, "no delay, no hold-back");

    bool refused = false;
    try {
        cold_start_model(p, 7, 0.5e-6, {}, -1e-9);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check(refused, "a negative delay is refused");
}

// The sweep's worst is the longest of its starts, wherever it falls, and carries its delay
void test_start_phase_sweep()
{
    const Params p = synthetic();
    const StartPhases phases{6, 8e-9};
    const PhaseSweep sweep = start_phase_sweep(p, 7, 6e-6, phases);
    check(sweep.times.size() == 6 && sweep.closed.size() == 6, "one figure a start");
    check(sweep.unlocked == 0 && sweep.worst.locked, "every start locks");
    const auto longest = std::max_element(sweep.times.begin(), sweep.times.end());
    near(sweep.worst.time, *longest, 1e-15, "worst is the longest start");
    near(sweep.worst_delay, phases.delay(static_cast<int>(longest - sweep.times.begin())), 1e-15,
         "worst carries its delay");
    check(*std::min_element(sweep.times.begin(), sweep.times.end()) < *longest,
          "the starts differ, so the pick is not trivial");
    const LockResult plain = cold_start_lock(p, 7, 6e-6);
    near(sweep.undelayed.time, plain.time, 1e-15, "the first start is the undelayed one");
    near(sweep.undelayed.static_error, plain.static_error, 1e-18, "with its static error");

    // a start that cannot lock counts as the whole run
    Params slow = synthetic();
    slow.scale_tuning(0.4);
    const PhaseSweep failed = start_phase_sweep(slow, 7, 4e-6, StartPhases{2, 8e-9});
    check(failed.unlocked == 2 && !failed.worst.locked, "no lock is counted");
    near(failed.times.front(), 4e-6, 1e-15, "no lock reads as the run");

    bool refused = false;
    try {
        start_phase_sweep(p, 7, 6e-6, StartPhases{0, 8e-9});
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check(refused, "a sweep without starts is refused");
}

void test_cal_fail()
{
    // every band far too slow: the search ends at band 15 and the step finds none left
    Params p = synthetic();
    p.scale_tuning(0.4);
    LoopModel model(p);
    model.attach_logic(make_verilated_logic());
    model.cold_start(4);
    model.run_until(8e-6);
    check(model.cal_fail(), "cal_fail raised");
    check(!model.locked(), "not locked");
    check(model.codes().hold, "hold stays high");
    check((model.read_register(0x03) & 2) != 0, "STATUS shows cal_fail");
}

void test_register_write()
{
    // a write to m restarts and relocks on the new channel
    const Params p = synthetic();
    LoopModel model(p);
    model.attach_logic(make_verilated_logic());
    model.cold_start(4);
    model.run_until(5e-6);
    check(model.locked(), "locked on m = 7");
    model.write_register(5e-6, 0x00, 5);
    model.run_until(5.1e-6);
    check(!model.locked() && model.codes().m == 5, "m written, lock dropped");
    model.run_until(12e-6);
    check(model.locked(), "relocked on m = 5");
    near(lock_trace(model).frequency_error.back(), 0.0, 1e-5, "ring on the new channel");
    check(model.divide_ratio() == 24, "N = 24");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, std::function<void()>> tests = {
        {"params_read", test_params_read},
        {"params_round_trip", test_params_round_trip},
        {"params_bad", test_params_bad},
        {"params_one_band", test_params_one_band},
        {"frequency_curve", test_frequency_curve},
        {"params_net_charge", test_params_net_charge},
        {"open_loop_divider", test_open_loop_divider},
        {"step_sign", test_step_sign},
        {"frequency_change", test_frequency_change},
        {"net_current_offset", test_net_current_offset},
        {"prop_net_charge", test_prop_net_charge},
        {"net_charge_by_band", test_net_charge_by_band},
        {"formula_first_order", test_formula_first_order},
        {"formula_second_order", test_formula_second_order},
        {"model_first_order", test_model_first_order},
        {"model_follows_gain", test_model_follows_gain},
        {"response_search", test_response_search},
        {"worst_lock_order", test_worst_lock_order},
        {"bandwidth_summary_order", test_bandwidth_summary_order},
        {"lock_known", test_lock_known},
        {"lock_refused", test_lock_refused},
        {"peak_frequency_error", test_peak_frequency_error},
        {"acquisition", test_acquisition},
        {"compare_known", test_compare_known},
        {"agreement_gain", test_agreement_gain},
        {"comparator_thresholds", test_comparator_thresholds},
        {"cold_start", test_cold_start},
        {"start_delay", test_start_delay},
        {"start_phase_sweep", test_start_phase_sweep},
        {"cal_fail", test_cal_fail},
        {"register_write", test_register_write},
    };
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_loop_model CASES_DIR TEST\n");
        return 2;
    }
    cases_dir = argv[1];
    const auto found = tests.find(argv[2]);
    if (found == tests.end()) {
        std::fprintf(stderr, "no test %s\n", argv[2]);
        return 2;
    }
    try {
        found->second();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "FAIL %s: %s\n", argv[2], error.what());
        return 1;
    }
    std::printf("ok %s\n", argv[2]);
    return 0;
}
