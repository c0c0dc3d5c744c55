// bident-model: the loop model's figures from a parameter file
#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <exception>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop_measure.hpp"
#include "loop_model.hpp"
#include "model_measure.hpp"
#include "params.hpp"

namespace {

using namespace bident;

const char* const usage =
    "usage: bident-model bench --params P [--stop-us US] [--trims 'T0 ... T15']\n"
    "       bident-model agree --params P --band B --trim T --m M --vi V0 --step-ps S --series FILE\n"
    "                          [--model-series FILE]\n"
    "       bident-model preset --params P --freq HZ\n"
    "       bident-model lock --params P --m M [--stop-us US] [--delay-ns NS] [--trace FILE]\n"
    "       bident-model channels --params P [--stop-us US]\n"
    "       bident-model response --params P --band B --trim T --m M\n"
    "       bident-model trims --params P [--check Q]... [--target MHZ]\n"
    "       bident-model trim --band B\n"
    "       bident-model settle --params P --band B --trim T --m M --vi V [--stop-us US]\n"
    "       bident-model transfer --params P --band B --trim T --m M [--vi V]\n"
    "                             [--fmin HZ] [--fmax HZ] [--points N]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Options {
public:
    Options(const std::vector<std::string>& args, const std::vector<std::string>& known)
    {
        for (std::size_t i = 0; i < args.size(); i += 2) {
            const std::string& name = args[i];
            if (std::find(known.begin(), known.end(), name) == known.end())
                throw UsageError("unknown option " + name);
            if (i + 1 >= args.size())
                throw UsageError(name + " needs a value");
            values_.insert({name, args[i + 1]});
        }
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    std::string text(const std::string& name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError(name + " is required");
        return found->second;
    }

    std::vector<std::string> all(const std::string& name) const
    {
        std::vector<std::string> out;
        const auto range = values_.equal_range(name);
        for (auto it = range.first; it != range.second; ++it)
            out.push_back(it->second);
        return out;
    }

    double number(const std::string& name) const
    {
        const std::string value = text(name);
        std::size_t used = 0;
        double result = 0.0;
        try {
            result = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || used != value.size() || !std::isfinite(result))
            throw UsageError(name + " needs a number, got '" + value + "'");
        return result;
    }

    int integer(const std::string& name, int low, int high) const
    {
        const double value = number(name);
        if (value != std::floor(value) || value < low || value > high)
            throw UsageError(name + " must be an integer from " + std::to_string(low) + " to " +
                             std::to_string(high));
        return static_cast<int>(value);
    }

private:
    std::multimap<std::string, std::string> values_;
};

void print(const char* name, double value)
{
    std::printf("%s = %.6g\n", name, value);
}

double channel_frequency(const Params& params, int m)
{
    return 2.0 * (7 + m) * params.fref;
}

// Reset values of the trim table, read through the logic's bus
std::vector<int> logic_trims()
{
    auto logic = make_verilated_logic();
    logic->reset(true);
    std::vector<int> trims;
    for (int b = 0; b < band_count; ++b)
        trims.push_back(logic->read(0x10 + b) & 7);
    return trims;
}

std::vector<int> trim_list(const std::string& text)
{
    std::vector<int> trims;
    std::size_t start = 0;
    while (start < text.size()) {
        std::size_t end = text.find_first_of(", ", start);
        if (end == std::string::npos)
            end = text.size();
        const std::string word = text.substr(start, end - start);
        if (!word.empty()) {
            if (word.size() != 1 || word[0] < '0' || word[0] > '7')
                throw UsageError("--trims needs 16 trims from 0 to 7, got '" + word + "'");
            trims.push_back(word[0] - '0');
        }
        start = end + 1;
    }
    if (trims.size() != band_count)
        throw UsageError("--trims needs 16 trims, got " + std::to_string(trims.size()));
    return trims;
}

struct Case {
    int m;
    int band;
    double vi;
};

std::vector<Case> covered_cases(const Params& params)
{
    std::vector<Case> cases;
    for (int m = 0; m < 8; ++m)
        for (int b = 0; b < band_count; ++b)
            if (const auto vi = channel_vi(params, b, channel_frequency(params, m)))
                cases.push_back({m, b, *vi});
    return cases;
}

// Commands that search bands need every band in the fit
Params full_params(const std::string& path)
{
    Params params = Params::read(path);
    if (!params.all_bands())
        throw std::runtime_error(path + ": this command needs all 16 bands fitted");
    return params;
}

int run_bench(const Options& options)
{
    const Params params = full_params(options.text("--params"));
    const double stop = (options.has("--stop-us") ? options.number("--stop-us") : 10.0) * 1e-6;

    // A table on the command line is written into TRIM[b] after reset, to try
    // it before it becomes the logic's reset values.
    std::vector<int> written;
    if (options.has("--trims"))
        written = trim_list(options.text("--trims"));
    const std::vector<int> trims = written.empty() ? logic_trims() : written;

    // Cold start on every channel from every start phase. The static errors are those of
    // the undelayed start.
    std::vector<LockResult> locks;
    std::vector<LockResult> first_phase;
    std::vector<double> worst_delays;
    for (int m = 0; m < 8; ++m) {
        const PhaseSweep sweep = start_phase_sweep(params, m, stop, StartPhases{}, written);
        locks.push_back(sweep.worst);
        first_phase.push_back(sweep.undelayed);
        const auto [low, high] = std::minmax_element(sweep.closed.begin(), sweep.closed.end());
        if (sweep.unlocked == 0)
            std::fprintf(stderr,
                         "channel m = %d: lock by %.3f us over %zu start phases (worst at "
                         "%.3f ns of delay), closed in band %d to %d\n",
                         m, sweep.worst.time * 1e6, sweep.times.size(), sweep.worst_delay * 1e9,
                         *low, *high);
        else
            std::fprintf(stderr, "channel m = %d: no lock in %.1f us from %d of %zu start phases "
                         "(%s at %.3f ns of delay)\n",
                         m, stop * 1e6, sweep.unlocked, sweep.times.size(),
                         sweep.worst.reason.c_str(), sweep.worst_delay * 1e9);
        worst_delays.push_back(sweep.worst_delay);
    }
    const LockSummary lock = worst_lock(locks, stop);
    double worst_offset = 0.0;
    for (const LockResult& result : first_phase)
        if (std::abs(result.static_error) > std::abs(worst_offset))
            worst_offset = result.static_error;

    // bandwidth over every channel in every band that covers it
    const auto cases = covered_cases(params);
    if (cases.empty())
        throw std::runtime_error("no band covers any channel");
    std::vector<CaseFigures> figures;
    for (const Case& c : cases) {
        const Codes codes{c.band, trims[c.band], c.m, false};
        const Response model = model_response(params, codes, c.vi);
        const Response formula = formula_response(params, codes, c.vi);
        std::fprintf(stderr,
                     "m %d band %2d trim %d vi %.3f: %.3f MHz, %.2f dB; formula %.3f MHz, %.2f dB\n",
                     c.m, c.band, codes.trim, c.vi, model.bandwidth / 1e6, model.peaking_db,
                     formula.bandwidth / 1e6, formula.peaking_db);
        figures.push_back({model.bandwidth, model.peaking_db, formula.bandwidth});
    }
    const BandwidthSummary bw = summarize(figures);

    // A channel without lock reads as the whole run, so the row fails on it.
    print("lock_time_us", lock.worst_time * 1e6);
    print("lock_worst_m", lock.worst_index);
    print("lock_all", lock.all_locked ? 1 : 0);
    print("lock_worst_delay_ns", worst_delays[lock.worst_index] * 1e9);
    print("lock_phases", StartPhases{}.count);
    print("bw_min_mhz", bw.bandwidth_min / 1e6);
    print("bw_max_mhz", bw.bandwidth_max / 1e6);
    print("peaking_db", bw.peaking_db);
    print("bw_formula_min_mhz", bw.formula_min / 1e6);
    print("bw_formula_max_mhz", bw.formula_max / 1e6);
    print("bw_formula_diff_pct", 100.0 * bw.formula_difference);
    print("bw_cases", static_cast<double>(cases.size()));
    print("static_offset_model_ps", worst_offset * 1e12);
    print("static_model_low_ps", first_phase.front().static_error * 1e12);
    print("static_model_high_ps", first_phase.back().static_error * 1e12);
    return 0;
}

// --band, --trim and --m of a command
Codes codes_option(const Options& options)
{
    Codes codes;
    codes.band = options.integer("--band", 0, 15);
    codes.trim = options.integer("--trim", 0, 7);
    codes.m = options.integer("--m", 0, 7);
    return codes;
}

int run_agree(const Options& options)
{
    const Params params = Params::read(options.text("--params"));
    Codes codes = codes_option(options);
    codes.hold = false;
    const double vi = options.number("--vi");
    const double step = options.number("--step-ps") * 1e-12;
    const Series transistors = read_series(options.text("--series"));

    if (std::abs(transistors.vi.front() - vi) > 0.02)
        throw std::runtime_error("vi at the first edge is far from the preset --vi");
    if (transistors.error.front() / step < 0.5)
        throw std::runtime_error("the first edge's error is not the step");

    const Series model = model_series(params, codes, transistors);
    if (options.has("--model-series")) {
        std::ofstream out(options.text("--model-series"));
        out << "t_ns error_ps vi_v\n";
        for (std::size_t k = 0; k < model.time.size(); ++k)
            out << model.time[k] * 1e9 << " " << model.error[k] * 1e12 << " " << model.vi[k]
                << "\n";
        if (!out)
            throw std::runtime_error("cannot write " + options.text("--model-series"));
    }
    const Agreement a = compare_series(transistors, model, step);
    print("agreement_pct", a.worst_pct);
    print("agreement_t50_pct", a.t50_pct);
    print("agreement_t10_pct", a.t10_pct);
    print("agreement_edge_pct", a.edge_pct);
    print("agreement_vi_pct", a.vi_pct);
    return 0;
}

int run_preset(const Options& options)
{
    const Params params = full_params(options.text("--params"));
    const double frequency = options.number("--freq");
    const double middle = 0.5 * (params.window_low + params.window_high);
    std::optional<int> best;
    double best_vi = 0.0;
    for (int b = 0; b < band_count; ++b) {
        const auto vi = channel_vi(params, b, frequency);
        if (vi && (!best || std::abs(*vi - middle) < std::abs(best_vi - middle))) {
            best = b;
            best_vi = *vi;
        }
    }
    if (!best)
        throw std::runtime_error("no band holds the frequency inside the vi window");
    print("band", *best);
    print("vi", best_vi);
    return 0;
}

int run_lock(const Options& options)
{
    const Params params = full_params(options.text("--params"));
    const int m = options.integer("--m", 0, 7);
    const double stop = (options.has("--stop-us") ? options.number("--stop-us") : 10.0) * 1e-6;

    const double delay = options.has("--delay-ns") ? options.number("--delay-ns") * 1e-9 : 0.0;
    if (delay < 0.0 || delay >= 1e-6)
        throw UsageError("--delay-ns must lie from 0 to 1000");

    const LoopModel model = cold_start_model(params, m, stop, {}, delay);
    const LockTrace trace = lock_trace(model);
    if (options.has("--trace")) {
        std::ofstream out(options.text("--trace"));
        out << "t_ns error_ps vi_v band hold locked freq_ppm\n";
        const auto& samples = model.ref_samples();
        for (std::size_t k = 0; k < samples.size(); ++k) {
            out << samples[k].time * 1e9 << " "
                << (trace.error[k] ? *trace.error[k] * 1e12 : std::nan("")) << " "
                << samples[k].vi << " " << samples[k].band << " " << samples[k].hold << " "
                << samples[k].locked << " " << trace.frequency_error[k] * 1e6 << "\n";
        }
    }
    LockLimits limits;
    limits.window_low = params.window_low;
    limits.window_high = params.window_high;
    const LockResult lock = lock_time(trace, limits);
    if (!lock.locked)
        std::fprintf(stderr, "no lock: %s\n", lock.reason.c_str());
    print("lock_time_us", (lock.locked ? lock.time : stop) * 1e6);
    print("static_error_ps", lock.static_error * 1e12);
    print("band", model.codes().band);
    print("cal_fail", model.cal_fail() ? 1 : 0);
    return 0;
}

// Cold start on every channel from every start phase: the latest lock, the bands where
// the loop closed and ended, any step after the close, and the highest ring frequency
// before and after `locked` rises
int run_channels(const Options& options)
{
    const Params params = full_params(options.text("--params"));
    const double stop = (options.has("--stop-us") ? options.number("--stop-us") : 10.0) * 1e-6;
    LockLimits limits;
    limits.window_low = params.window_low;
    limits.window_high = params.window_high;
    const StartPhases phases;

    int steps = 0;
    double peak = -1.0;
    double peak_locked = -1.0;
    for (int m = 0; m < 8; ++m) {
        double lock_worst = 0.0, close_worst = 0.0, locked_worst = 0.0;
        double peak_worst = -1.0, peak_locked_worst = -1.0;
        int closed_low = band_count, closed_high = -1, final_low = band_count, final_high = -1;
        int steps_worst = 0, rises_low = 1 << 30, rises_high = 0, failed = 0;
        for (int k = 0; k < phases.count; ++k) {
            const LoopModel model = cold_start_model(params, m, stop, {}, phases.delay(k));
            const LockResult lock = lock_time(lock_trace(model), limits);
            const auto& samples = model.ref_samples();
            const Acquisition a = acquisition(samples, channel_frequency(params, m));
            if (!lock.locked)
                std::fprintf(stderr, "channel m = %d, %.3f ns of delay: no lock in %.1f us (%s)\n",
                             m, phases.delay(k) * 1e9, stop * 1e6, lock.reason.c_str());

            lock_worst = std::max(lock_worst, lock.locked ? lock.time : stop);
            close_worst = std::max(close_worst, samples[a.close].time);
            locked_worst = std::max(locked_worst, a.lock ? samples[*a.lock].time : stop);
            closed_low = std::min(closed_low, a.band_closed);
            closed_high = std::max(closed_high, a.band_closed);
            final_low = std::min(final_low, a.band_final);
            final_high = std::max(final_high, a.band_final);
            steps_worst = std::max(steps_worst, a.band_steps);
            rises_low = std::min(rises_low, a.lock_rises);
            rises_high = std::max(rises_high, a.lock_rises);
            peak_worst = std::max(peak_worst, a.peak);
            if (a.lock)
                peak_locked_worst = std::max(peak_locked_worst, a.peak_locked);
            failed += model.cal_fail() ? 1 : 0;
        }

        const std::string tail = ".m" + std::to_string(m);
        print(("lock_time_us" + tail).c_str(), lock_worst * 1e6);
        print(("close_us" + tail).c_str(), close_worst * 1e6);
        print(("locked_us" + tail).c_str(), locked_worst * 1e6);
        print(("band_closed_low" + tail).c_str(), closed_low);
        print(("band_closed_high" + tail).c_str(), closed_high);
        print(("band_final_low" + tail).c_str(), final_low);
        print(("band_final_high" + tail).c_str(), final_high);
        print(("band_steps" + tail).c_str(), steps_worst);
        print(("lock_rises_low" + tail).c_str(), rises_low);
        print(("lock_rises_high" + tail).c_str(), rises_high);
        print(("peak_pct" + tail).c_str(), peak_worst * 100.0);
        if (peak_locked_worst >= 0.0)
            print(("peak_locked_ppm" + tail).c_str(), peak_locked_worst * 1e6);
        print(("cal_fail" + tail).c_str(), failed);
        steps += steps_worst;
        peak = std::max(peak, peak_worst);
        peak_locked = std::max(peak_locked, peak_locked_worst);
    }
    print("phases", phases.count);
    print("band_steps", steps);
    print("peak_max_pct", peak * 100.0);
    print("peak_locked_max_ppm", peak_locked * 1e6);
    return 0;
}

int run_response(const Options& options)
{
    const Params params = Params::read(options.text("--params"));
    Codes codes = codes_option(options);
    const auto vi = channel_vi(params, codes.band, channel_frequency(params, codes.m));
    if (!vi)
        throw std::runtime_error("the band does not cover the channel");
    const Response model = model_response(params, codes, *vi);
    const Response formula = formula_response(params, codes, *vi);
    print("vi", *vi);
    print("bw_mhz", model.bandwidth / 1e6);
    print("peaking_db", model.peaking_db);
    print("bw_formula_mhz", formula.bandwidth / 1e6);
    print("peaking_formula_db", formula.peaking_db);
    return 0;
}

// Bandwidth of every case of one band at one trim, as (worst distance from
// target, inside the limits)
struct TrimScore {
    double bandwidth_low = 1e30;
    double bandwidth_high = 0.0;
    double peaking = 0.0;
    bool covered = false;   // the band holds a channel here
};

double distance(const TrimScore& s, double target)
{
    return std::max(std::abs(s.bandwidth_low - target), std::abs(s.bandwidth_high - target));
}

TrimScore score(const Params& params, int band, int trim)
{
    TrimScore s;
    bool any = false;
    for (int m = 0; m < 8; ++m) {
        const auto vi = channel_vi(params, band, channel_frequency(params, m));
        if (!vi)
            continue;
        any = true;
        const Response r = model_response(params, Codes{band, trim, m, false}, *vi);
        s.bandwidth_low = std::min(s.bandwidth_low, r.bandwidth);
        s.bandwidth_high = std::max(s.bandwidth_high, r.bandwidth);
        s.peaking = std::max(s.peaking, r.peaking_db);
    }
    s.covered = any;
    if (!any) {
        // A band that holds no channel is judged by the loop equation at mid window.
        const double vi = 0.5 * (params.window_low + params.window_high);
        const double f = params.frequency(band, vi);
        const int m = std::clamp(static_cast<int>(std::lround(f / params.fref / 2.0)) - 7, 0, 7);
        const Response r = formula_response(params, Codes{band, trim, m, false}, vi);
        s.bandwidth_low = s.bandwidth_high = r.bandwidth;
        s.peaking = r.peaking_db;
    }
    return s;
}

int run_trims(const Options& options)
{
    const Params params = full_params(options.text("--params"));
    std::vector<Params> checks;
    for (const auto& path : options.all("--check"))
        checks.push_back(full_params(path));
    const double target = (options.has("--target") ? options.number("--target") : 8.5) * 1e6;

    std::vector<int> table;
    for (int b = 0; b < band_count; ++b) {
        // A band that holds no channel at P is ranked by the corners where it
        // does, against the middle of the 6 to 12 MHz window.
        std::vector<std::pair<double, int>> order;
        for (int t = 0; t < trim_count; ++t) {
            const TrimScore s = score(params, b, t);
            double rank = distance(s, target);
            if (!s.covered) {
                double worst = -1.0;
                for (const Params& other : checks) {
                    const TrimScore c = score(other, b, t);
                    if (c.covered)
                        worst = std::max(worst, distance(c, 9e6));
                }
                if (worst >= 0.0)
                    rank = worst;
            }
            order.push_back({rank, t});
            std::fprintf(stderr, "band %2d trim %d: %.2f to %.2f MHz, %.2f dB%s\n", b, t,
                         s.bandwidth_low / 1e6, s.bandwidth_high / 1e6, s.peaking,
                         s.covered ? "" : " (no channel, loop equation)");
        }
        std::sort(order.begin(), order.end());
        int chosen = order.front().second;
        for (const auto& [distance, t] : order) {
            bool inside = true;
            for (const Params& other : checks) {
                const TrimScore s = score(other, b, t);
                std::fprintf(stderr, "  check trim %d: %.2f to %.2f MHz, %.2f dB\n", t,
                             s.bandwidth_low / 1e6, s.bandwidth_high / 1e6, s.peaking);
                if (s.covered)
                    inside = inside && s.bandwidth_low >= 6e6 && s.bandwidth_high <= 12e6 &&
                             s.peaking <= 2.0;
            }
            if (inside) {
                chosen = t;
                break;
            }
        }
        table.push_back(chosen);
        print(("trim_b" + std::to_string(b)).c_str(), chosen);
    }
    std::printf("trim_table =");
    for (int t : table)
        std::printf(" %d", t);
    std::printf("\n");
    return 0;
}

// Settled state of a preset loop. The offset is the mean t_fb - t_ref,
// positive when fb lags, as bident-measure's phase_sign counts it.
int run_settle(const Options& options)
{
    const Params params = Params::read(options.text("--params"));
    Codes codes = codes_option(options);
    const double vi = options.number("--vi");
    const double stop = (options.has("--stop-us") ? options.number("--stop-us") : 100.0) * 1e-6;
    const SettledState state = settle(params, codes, vi, stop);
    print("vi_settled_v", state.vi);
    const auto open = channel_vi(params, codes.band, 2.0 * (7 + codes.m) * params.fref);
    if (!open)
        throw std::runtime_error("the band does not reach the channel inside the vi window");
    print("vi_open_model_v", *open);
    print("static_offset_ps", state.offset * 1e12);
    print("static_offset_formula_ps", static_offset_formula(params, codes, state.vi) * 1e12);
    print("prop_charge_ac", state.prop_charge * 1e18);
    print("spur_predicted_dbc", state.spur_dbc);
    print("settle_time_us", state.time * 1e6);
    return 0;
}

// |H| and |1 - H| of the loop equation on a log grid, H = L / (1 + L). vi
// defaults to where the band runs the channel with the loop open.
int run_transfer(const Options& options)
{
    const Params params = Params::read(options.text("--params"));
    Codes codes = codes_option(options);
    codes.hold = false;
    double vi = 0.0;
    if (options.has("--vi")) {
        vi = options.number("--vi");
    } else {
        const auto open = channel_vi(params, codes.band, channel_frequency(params, codes.m));
        if (!open)
            throw std::runtime_error("the band does not reach the channel inside the vi window");
        vi = *open;
    }
    const double fmin = options.has("--fmin") ? options.number("--fmin") : 1e5;
    const double fmax = options.has("--fmax") ? options.number("--fmax") : 125e6;
    const int points = options.has("--points") ? options.integer("--points", 2, 100000) : 200;
    if (!(fmin > 0.0) || !(fmax > fmin))
        throw UsageError("the sweep needs 0 < fmin < fmax");

    const LoopTerms terms = loop_terms(params, codes, vi);
    print("vi", vi);
    print("n", terms.n);
    print("ki_hz_per_a", terms.ki);
    print("ip_a", terms.ip);
    print("ii_a", terms.ii);
    print("tau_r_s", terms.tau_r);
    print("wz_rad_s", terms.wz());
    std::printf("freq_hz h one_minus_h\n");
    for (int k = 0; k < points; ++k) {
        const double f = fmin * std::pow(fmax / fmin, static_cast<double>(k) / (points - 1));
        const std::complex<double> loop = terms.open_loop(f);
        const std::complex<double> h = loop / (1.0 + loop);
        std::printf("%.6e %.6e %.6e\n", f, std::abs(h), std::abs(1.0 - h));
    }
    return 0;
}

// Operating trim of one band, the logic's reset value
int run_trim(const Options& options)
{
    const int band = options.integer("--band", 0, band_count - 1);
    print("trim", logic_trims()[band]);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty())
            throw UsageError("no command");
        const std::string command = args[0];
        const std::vector<std::string> rest(args.begin() + 1, args.end());
        if (command == "bench")
            return run_bench(Options(rest, {"--params", "--stop-us", "--trims"}));
        if (command == "agree")
            return run_agree(Options(rest, {"--params", "--band", "--trim", "--m", "--vi",
                                            "--step-ps", "--series", "--model-series"}));
        if (command == "preset")
            return run_preset(Options(rest, {"--params", "--freq"}));
        if (command == "lock")
            return run_lock(Options(rest, {"--params", "--m", "--stop-us", "--delay-ns", "--trace"}));
        if (command == "channels")
            return run_channels(Options(rest, {"--params", "--stop-us"}));
        if (command == "response")
            return run_response(Options(rest, {"--params", "--band", "--trim", "--m"}));
        if (command == "trims")
            return run_trims(Options(rest, {"--params", "--check", "--target"}));
        if (command == "trim")
            return run_trim(Options(rest, {"--band"}));
        if (command == "settle")
            return run_settle(Options(rest, {"--params", "--band", "--trim", "--m", "--vi",
                                             "--stop-us"}));
        if (command == "transfer")
            return run_transfer(Options(rest, {"--params", "--band", "--trim", "--m", "--vi",
                                               "--fmin", "--fmax", "--points"}));
        throw UsageError("unknown command " + command);
    } catch (const UsageError& error) {
        std::cerr << "bident-model: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "bident-model: " << error.what() << "\n";
        return 1;
    }
}
