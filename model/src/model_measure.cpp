#include "model_measure.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <utility>

#include "loop_measure.hpp"
#include "params.hpp"

namespace bident {

namespace {

constexpr double pi = 3.14159265358979323846;


}  // namespace

// Lock

LockTrace lock_trace(const LoopModel& model)
{
    const Params& p = model.params();
    const auto& samples = model.ref_samples();
    const auto errors = phase_errors(model.ref_edges(), model.fb_edges(), 1.0 / p.fref);
    LockTrace trace;
    for (std::size_t k = 0; k < samples.size(); ++k) {
        trace.time.push_back(samples[k].time);
        trace.error.push_back(errors[k]);
        double frequency_error = 1.0;
        if (k > 0) {
            const double cycles = samples[k].ring_cycles - samples[k - 1].ring_cycles;
            const double span = samples[k].time - samples[k - 1].time;
            const double target = 2.0 * (7 + samples[k].m) * p.fref;
            frequency_error = cycles / span / target - 1.0;
        }
        trace.frequency_error.push_back(frequency_error);
    }
    if (!samples.empty())
        trace.final_vi = samples.back().vi;
    trace.final_locked = model.locked();
    return trace;
}

LockResult lock_time(const LockTrace& trace, const LockLimits& limits)
{
    LockResult result;
    const std::size_t count = trace.time.size();
    if (trace.error.size() != count || trace.frequency_error.size() != count)
        throw std::invalid_argument("lock trace columns differ in length");
    if (count < static_cast<std::size_t>(2 * limits.final_edges))
        throw std::runtime_error("lock trace too short for its final window");

    double sum = 0.0;
    for (std::size_t k = count - limits.final_edges; k < count; ++k) {
        if (!trace.error[k]) {
            result.reason = "no fb edge near the ref edges at the end";
            return result;
        }
        sum += *trace.error[k];
    }
    result.static_error = sum / limits.final_edges;

    std::size_t first = count;
    while (first > 0) {
        const std::size_t k = first - 1;
        const bool settled = trace.error[k] &&
                             std::abs(*trace.error[k] - result.static_error) <= limits.settle &&
                             std::abs(trace.frequency_error[k]) <= limits.frequency;
        if (!settled)
            break;
        first = k;
    }
    if (first + limits.final_edges >= count) {
        result.reason = "still settling at the end of the run";
        return result;
    }
    result.time = trace.time[first];

    if (std::abs(result.static_error) > limits.static_error) {
        result.reason = "static phase error over the limit";
        return result;
    }
    if (trace.final_vi < limits.window_low || trace.final_vi > limits.window_high) {
        result.reason = "vi outside its window";
        return result;
    }
    if (!trace.final_locked) {
        result.reason = "the logic's locked is low";
        return result;
    }
    result.locked = true;
    return result;
}

std::vector<double> interval_frequency_errors(const std::vector<double>& time,
                                              const std::vector<double>& cycles, double target)
{
    if (time.size() != cycles.size())
        throw std::invalid_argument("times and ring cycles differ in number");
    if (!(target > 0.0) || !std::isfinite(target))
        throw std::invalid_argument("target frequency must be positive");
    std::vector<double> errors;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const double span = time[k] - time[k - 1];
        const double count = cycles[k] - cycles[k - 1];
        if (!(span > 0.0) || !std::isfinite(span) || !std::isfinite(count))
            throw std::invalid_argument("samples must be finite with time increasing");
        errors.push_back(count / span / target - 1.0);
    }
    return errors;
}

double peak_frequency_error(const std::vector<double>& time, const std::vector<double>& cycles,
                            std::size_t from, std::size_t to, double target)
{
    const auto errors = interval_frequency_errors(time, cycles, target);
    if (from >= to || to > errors.size())
        throw std::invalid_argument("no interval to take a peak over");
    return *std::max_element(errors.begin() + from, errors.begin() + to);
}

LoopModel cold_start_model(const Params& params, int m, double stop, std::vector<int> trims,
                           double start_delay)
{
    LoopModel model(params);
    model.attach_logic(make_verilated_logic());
    const int reset_cycles = 4;
    model.cold_start(reset_cycles);

    // one write per ref edge once the reset synchroniser has let go
    const double period = 1.0 / params.fref;
    double when = (reset_cycles + 4) * period;
    for (std::size_t b = 0; b < trims.size(); ++b) {
        model.write_register(when, 0x10 + static_cast<int>(b), trims[b]);
        when += period;
    }
    if (m != 7 || !trims.empty())
        model.write_register(when, 0x00, m);

    if (start_delay < 0.0 || start_delay >= 1e-6)
        throw std::invalid_argument("start delay must lie from 0 to 1 us");
    if (start_delay > 0.0) {
        const double hold_back = 51e-9;
        model.stop_reference(hold_back);
        model.resume_reference(std::ceil(hold_back / period) * period + start_delay);
    }

    model.run_until(stop);

    // half a period past the last ref edge, so that edge has its fb
    if (!model.ref_edges().empty())
        model.run_until(std::max(stop, model.ref_edges().back() + 0.5 * period));
    return model;
}

LockResult cold_start_lock(const Params& params, int m, double stop, std::vector<int> trims,
                           double start_delay)
{
    const LoopModel model = cold_start_model(params, m, stop, std::move(trims), start_delay);
    LockLimits limits;
    limits.window_low = params.window_low;
    limits.window_high = params.window_high;
    return lock_time(lock_trace(model), limits);
}

PhaseSweep start_phase_sweep(const Params& params, int m, double stop, const StartPhases& phases,
                             std::vector<int> trims)
{
    if (phases.count < 1 || !(phases.span > 0.0))
        throw std::invalid_argument("a phase sweep needs starts and a span");
    LockLimits limits;
    limits.window_low = params.window_low;
    limits.window_high = params.window_high;

    PhaseSweep sweep;
    double worst = -1.0;
    for (int k = 0; k < phases.count; ++k) {
        const LoopModel model = cold_start_model(params, m, stop, trims, phases.delay(k));
        const LockResult lock = lock_time(lock_trace(model), limits);
        if (k == 0)
            sweep.undelayed = lock;
        const auto& samples = model.ref_samples();
        const auto close = std::find_if(samples.begin(), samples.end(),
                                        [](const RefSample& s) { return !s.hold; });
        sweep.closed.push_back(close == samples.end() ? -1 : close->band);
        const double time = lock.locked ? lock.time : stop;
        sweep.times.push_back(time);
        if (!lock.locked)
            ++sweep.unlocked;
        if (time > worst) {
            worst = time;
            sweep.worst = lock;
            sweep.worst_delay = phases.delay(k);
        }
    }
    return sweep;
}

Acquisition acquisition(const std::vector<RefSample>& samples, double channel)
{
    std::vector<double> time, cycles;
    for (const RefSample& s : samples) {
        time.push_back(s.time);
        cycles.push_back(s.ring_cycles);
    }
    const auto errors = interval_frequency_errors(time, cycles, channel);

    Acquisition a;
    std::size_t j = 0;
    while (j < errors.size() && samples[j + 1].hold)
        ++j;
    if (j == errors.size())
        throw std::runtime_error("the loop never closes");
    a.close = j;
    a.band_closed = samples[j + 1].band;
    a.band_final = samples.back().band;

    a.peak = errors[j];
    for (std::size_t k = j; k < errors.size(); ++k) {
        const bool locked = samples[k + 1].locked;
        if (locked && !a.lock)
            a.lock = k;
        if (!a.lock)
            a.peak = std::max(a.peak, errors[k]);
        else if (k == *a.lock)
            a.peak_locked = errors[k];
        else
            a.peak_locked = std::max(a.peak_locked, errors[k]);
        if (locked && !samples[k].locked)
            ++a.lock_rises;
        if (k > j && samples[k + 1].band != samples[k].band)
            ++a.band_steps;
    }
    return a;
}

LockSummary worst_lock(const std::vector<LockResult>& results, double stop)
{
    if (results.empty())
        throw std::invalid_argument("no lock results");
    LockSummary summary;
    for (std::size_t k = 0; k < results.size(); ++k) {
        const double time = results[k].locked ? results[k].time : stop;
        summary.all_locked = summary.all_locked && results[k].locked;
        if (summary.worst_index < 0 || time > summary.worst_time) {
            summary.worst_time = time;
            summary.worst_index = static_cast<int>(k);
        }
    }
    return summary;
}

BandwidthSummary summarize(const std::vector<CaseFigures>& cases)
{
    if (cases.empty())
        throw std::invalid_argument("no bandwidth cases");
    BandwidthSummary s;
    s.bandwidth_min = s.bandwidth_max = cases.front().bandwidth;
    s.formula_min = s.formula_max = cases.front().formula_bandwidth;
    for (const CaseFigures& c : cases) {
        s.bandwidth_min = std::min(s.bandwidth_min, c.bandwidth);
        s.bandwidth_max = std::max(s.bandwidth_max, c.bandwidth);
        s.peaking_db = std::max(s.peaking_db, c.peaking_db);
        s.formula_min = std::min(s.formula_min, c.formula_bandwidth);
        s.formula_max = std::max(s.formula_max, c.formula_bandwidth);
        s.formula_difference = std::max(
            s.formula_difference, std::abs(c.formula_bandwidth - c.bandwidth) / c.bandwidth);
    }
    return s;
}

// Closed-loop response

Response closed_loop_response(const std::function<double(double)>& gain, double low, double high,
                              int points)
{
    std::vector<double> frequency(points);
    std::vector<double> value(points);
    for (int i = 0; i < points; ++i) {
        frequency[i] = low * std::pow(high / low, static_cast<double>(i) / (points - 1));
        value[i] = gain(frequency[i]);
    }
    if (value.front() < std::sqrt(0.5))
        throw std::runtime_error("closed-loop gain is under -3 dB at the lowest frequency");

    // peak, refined on the log axis around the best grid point
    const auto best = std::max_element(value.begin(), value.end()) - value.begin();
    double a = std::log(frequency[std::max<long>(best - 1, 0)]);
    double b = std::log(frequency[std::min<long>(best + 1, points - 1)]);
    const double ratio = 0.5 * (std::sqrt(5.0) - 1.0);
    double c = b - ratio * (b - a);
    double d = a + ratio * (b - a);
    double gc = gain(std::exp(c));
    double gd = gain(std::exp(d));
    for (int i = 0; i < 20; ++i) {
        if (gc > gd) {
            b = d;
            d = c;
            gd = gc;
            c = b - ratio * (b - a);
            gc = gain(std::exp(c));
        } else {
            a = c;
            c = d;
            gc = gd;
            d = a + ratio * (b - a);
            gd = gain(std::exp(d));
        }
    }
    Response response;
    const double peak = std::max({gc, gd, value[best]});
    response.peak_frequency = peak == value[best] ? frequency[best] : std::exp(0.5 * (a + b));
    response.peaking_db = std::max(0.0, 20.0 * std::log10(peak));

    // -3 dB crossing above the peak
    int above = -1;
    for (int i = static_cast<int>(best); i < points; ++i)
        if (value[i] < std::sqrt(0.5)) {
            above = i;
            break;
        }
    if (above <= 0)
        throw std::runtime_error("closed-loop gain stays above -3 dB up to the highest frequency");
    double lo = std::log(frequency[above - 1]);
    double hi = std::log(frequency[above]);
    for (int i = 0; i < 24; ++i) {
        const double middle = 0.5 * (lo + hi);
        if (gain(std::exp(middle)) >= std::sqrt(0.5))
            lo = middle;
        else
            hi = middle;
    }
    response.bandwidth = std::exp(0.5 * (lo + hi));
    return response;
}

namespace {

// The loop closed at vi with the codes, its first ref edge at first and fb
// aligned to it; returns first
double start_closed(LoopModel& model, const Codes& codes, double vi, double first)
{
    Codes closed = codes;
    closed.hold = false;
    model.preset(closed, vi, 0.0);
    model.set_first_reference(first);
    model.align_fb(first);
    return first;
}

}  // namespace

double modulation_gain(const Params& params, const Codes& codes, double vi, double frequency,
                       double amplitude)
{
    const double period = 1.0 / params.fref;
    LoopModel model(params);
    const double first = start_closed(model, codes, vi, 2.0 * period);

    // lock first, then modulate from a ref edge on
    const double start = first + std::round(3e-6 / period) * period;
    const double settle = std::max(2e-6, 3.0 / frequency);
    const double window = std::ceil(std::max(2e-6, 4.0 / frequency) * frequency) / frequency;
    model.phase_modulation(start, amplitude, frequency);
    const double begin = start + settle;
    const double end = begin + window;
    model.run_until(end + 2 * period);

    std::vector<double> nominal;
    std::vector<double> deviation;
    for (double edge : model.fb_edges()) {
        if (edge < begin || edge >= end)
            continue;
        const double index = std::round((edge - first) / period);
        const double t = first + index * period;
        nominal.push_back(t);
        deviation.push_back(edge - t);
    }
    if (nominal.size() < 100)
        throw std::runtime_error("too few fb edges in the modulation window");
    double mean = 0.0;
    for (double d : deviation)
        mean += d;
    mean /= static_cast<double>(deviation.size());

    const double omega = 2.0 * pi * frequency;
    std::complex<double> fb = 0.0;
    std::complex<double> ref = 0.0;
    for (std::size_t k = 0; k < nominal.size(); ++k) {
        const double phase = omega * (nominal[k] - start);
        const std::complex<double> turn = std::polar(1.0, -phase);
        fb += (deviation[k] - mean) * turn;
        ref += amplitude * std::sin(phase) * turn;
    }
    return std::abs(fb) / std::abs(ref);
}

Response model_response(const Params& params, const Codes& codes, double vi)
{
    return closed_loop_response(
        [&](double f) { return modulation_gain(params, codes, vi, f); }, 0.3e6, 60e6, 36);
}

LoopTerms loop_terms(const Params& params, const Codes& codes, double vi)
{
    LoopTerms terms;
    terms.n = 2.0 * (7 + codes.m);
    terms.ki = params.ring_gain(codes.band, vi);
    terms.ip = params.prop_current(codes.band, codes.trim, vi);
    terms.ii = params.int_current(codes.band, codes.trim, vi);
    terms.gvi = params.frequency_slope(codes.band, vi) / terms.ki;
    terms.ci = params.ci;
    terms.tau_r = params.supply_pole(codes.band, vi);
    return terms;
}

std::complex<double> formula_loop(const Params& params, const Codes& codes, double vi,
                                  double frequency)
{
    return loop_terms(params, codes, vi).open_loop(frequency);
}

double formula_gain(const Params& params, const Codes& codes, double vi, double frequency)
{
    const std::complex<double> loop = formula_loop(params, codes, vi, frequency);
    return std::abs(loop / (1.0 + loop));
}

Response formula_response(const Params& params, const Codes& codes, double vi)
{
    return closed_loop_response(
        [&](double f) { return formula_gain(params, codes, vi, f); }, 0.3e6, 60e6, 200);
}

std::optional<double> channel_vi(const Params& params, int band, double frequency)
{
    double low = params.window_low;
    double high = params.window_high;
    const double f_low = params.frequency(band, low);
    const double f_high = params.frequency(band, high);
    if (!(f_low < f_high))
        throw std::runtime_error("band " + std::to_string(band) + " does not rise with vi");
    if (frequency < f_low || frequency > f_high)
        return std::nullopt;
    for (int i = 0; i < 60; ++i) {
        const double middle = 0.5 * (low + high);
        if (params.frequency(band, middle) < frequency)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

// Settled state

double static_offset_formula(const Params& params, const Codes& codes, double vi)
{
    return -params.int_charge(codes.band, vi) / params.int_current(codes.band, codes.trim, vi);
}

// A charge q once a cycle into vr, less its mean, which the integral path
// takes over, moves the ring's phase in a sawtooth of 2 pi KI q peak to peak.
// Its component at fref has a peak deviation of beta = 2 KI q, and the
// sideband is beta / 2, attenuated by the vr pole at fref.
double spur_dbc(const Params& params, const Codes& codes, double vi, double charge)
{
    const double ki = params.ring_gain(codes.band, vi);
    const double tau = params.supply_pole(codes.band, vi);
    const double pole = 1.0 / std::abs(std::complex<double>(1.0, 2.0 * pi * params.fref * tau));
    const double beta = std::max(2.0 * ki * std::abs(charge) * pole, 1e-12);
    return 20.0 * std::log10(beta / 2.0);
}

SettledState settle(const Params& params, const Codes& codes, double vi, double limit)
{
    const double period = 1.0 / params.fref;
    LoopModel model(params);
    const double first = start_closed(model, codes, vi, 2.0 * period);

    // Means over 100 edges, 1 us apart, must agree to 0.01 ps and 10 uV. Each
    // chunk stops half a period after a ref edge, so that edge has its fb.
    const std::size_t edges = 100;
    const int chunk = 250;
    double last_offset = 0.0;
    double last_vi = -1.0;
    for (int cycles = 2 * chunk; cycles * period <= limit; cycles += chunk) {
        model.run_until(first + (cycles + 0.5) * period);
        const auto trace = lock_trace(model);
        const std::size_t count = trace.error.size();
        double sum = 0.0;
        double vi_sum = 0.0;
        for (std::size_t k = count - edges; k < count; ++k) {
            if (!trace.error[k])
                throw std::runtime_error("settle: no fb edge near a ref edge");
            sum += *trace.error[k];
            vi_sum += model.ref_samples()[k].vi;
        }
        const double offset = sum / static_cast<double>(edges);
        const double vi_mean = vi_sum / static_cast<double>(edges);
        if (std::abs(offset - last_offset) < 0.01e-12 && std::abs(vi_mean - last_vi) < 10e-6) {
            SettledState state;
            state.vi = vi_mean;
            state.offset = offset;
            state.prop_charge =
                params.prop_current(codes.band, codes.trim, state.vi) * offset +
                params.prop_charge(codes.band, state.vi);
            state.spur_dbc = spur_dbc(params, codes, state.vi, state.prop_charge);
            state.time = model.time();
            return state;
        }
        last_offset = offset;
        last_vi = vi_mean;
    }
    throw std::runtime_error("settle: the loop does not settle within the run");
}

// Agreement

Series read_series(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open series " + path);
    Series series;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (number == 1)
            continue;
        std::istringstream words(line);
        std::vector<std::string> fields;
        std::string word;
        while (words >> word)
            fields.push_back(word);
        if (fields.empty())
            continue;
        const std::string where = path + ":" + std::to_string(number);
        if (fields.size() != 3)
            throw std::runtime_error(where + ": expected t_ns error_ps vi_v");
        const double t = to_number(fields[0], where) * 1e-9;
        if (!series.time.empty() && !(t > series.time.back()))
            throw std::runtime_error(where + ": time does not increase");
        series.time.push_back(t);
        series.error.push_back(to_number(fields[1], where) * 1e-12);
        series.vi.push_back(to_number(fields[2], where));
    }
    if (number == 0)
        throw std::runtime_error(path + " is empty");
    if (series.time.size() < 10)
        throw std::runtime_error(path + ": fewer than 10 reference edges");
    return series;
}

namespace {

// Time from the first row at which error / step first falls to share,
// interpolated between edges; negative when it never does
double fall_time(const Series& series, double step, double share)
{
    for (std::size_t k = 1; k < series.time.size(); ++k) {
        const double now = series.error[k] / step;
        if (now <= share) {
            const double before = series.error[k - 1] / step;
            const double t0 = series.time[k - 1];
            const double t1 = series.time[k];
            const double t = before <= share ? t0 : t0 + (t1 - t0) * (before - share) / (before - now);
            return t - series.time.front();
        }
    }
    return -1.0;
}

}  // namespace

Agreement compare_series(const Series& transistors, const Series& model, double step)
{
    if (transistors.time.size() != model.time.size())
        throw std::invalid_argument("series differ in length");
    if (step == 0.0)
        throw std::invalid_argument("the step must not be zero");
    Agreement a;

    for (double share : {0.5, 0.1}) {
        const double t_transistors = fall_time(transistors, step, share);
        if (t_transistors <= 0.0)
            throw std::runtime_error("the transistor run never falls to " +
                                     std::to_string(static_cast<int>(100 * share)) +
                                     " % of the step");
        const double t_model = fall_time(model, step, share);
        const double pct = t_model <= 0.0
                               ? 1000.0
                               : 100.0 * std::abs(t_model - t_transistors) / t_transistors;
        (share == 0.5 ? a.t50_pct : a.t10_pct) = pct;
    }

    for (std::size_t k = 0; k < transistors.time.size(); ++k)
        a.edge_pct = std::max(a.edge_pct,
                              100.0 * std::abs(model.error[k] - transistors.error[k]) /
                                  std::abs(step));

    const double moved = transistors.vi.back() - transistors.vi.front();
    if (std::abs(moved) < 1e-5)
        throw std::runtime_error("vi moves under 10 uV in the transistor run");
    const double moved_model = model.vi.back() - model.vi.front();
    a.vi_pct = 100.0 * std::abs(moved_model - moved) / std::abs(moved);

    a.worst_pct = std::max({a.t50_pct, a.t10_pct, a.edge_pct, a.vi_pct});
    return a;
}

Series model_series(const Params& params, const Codes& codes, const Series& transistors)
{
    const double period = 1.0 / params.fref;
    const double first = transistors.time.front();
    const double first_fb = first + transistors.error.front();

    Codes closed = codes;
    closed.hold = false;
    const double start = std::min(first, first_fb - params.divider_delay) - 0.5e-9;
    auto launch = [&](double aim) {
        LoopModel model(params);
        model.preset(closed, transistors.vi.front(), start);
        model.set_first_reference(first);
        model.align_fb(aim);
        return model;
    };

    // The pumps act between the first ref edge and the first fb edge, so the
    // aim of the alignment is corrected until that edge lands on the measured one.
    double aim = first_fb;
    for (int attempt = 0; attempt < 6; ++attempt) {
        LoopModel trial = launch(aim);
        trial.run_until(std::max(first, first_fb) + 0.5 * period);
        double landed = 0.0;
        double miss = 1.0;
        for (double edge : trial.fb_edges())
            if (std::abs(edge - first_fb) < std::abs(miss)) {
                miss = edge - first_fb;
                landed = edge;
            }
        if (landed == 0.0)
            throw std::runtime_error("model has no fb edge near the first measured one");
        if (std::abs(miss) < 1e-16)
            break;
        aim -= miss;
    }
    LoopModel model = launch(aim);
    model.run_until(transistors.time.back() + period);

    const auto trace = lock_trace(model);
    const auto& samples = model.ref_samples();
    Series series;
    for (double t : transistors.time) {
        const double index = std::round((t - first) / period);
        if (std::abs(t - first - index * period) > 0.1 * period)
            throw std::runtime_error("transistor ref edges are not on the reference's period");
        const auto k = static_cast<std::size_t>(index);
        if (k >= samples.size() || !trace.error[k])
            throw std::runtime_error("model has no fb edge near ref edge " + std::to_string(k));
        series.time.push_back(samples[k].time);
        series.error.push_back(*trace.error[k]);
        series.vi.push_back(samples[k].vi);
    }
    return series;
}

}  // namespace bident
