// Phase error, spur and power of a closed-loop transient
#include "loop_measure.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <iterator>
#include <string>
#include <stdexcept>

namespace bident {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double hysteresis_fraction = 0.1;

double interpolate(double t0, double v0, double t1, double v1, double t)
{
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

double crossing(double t0, double v0, double t1, double v1, double level)
{
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0);
}

// Small-angle sideband level of a phase modulation with peak deviation beta.
// A spotless synthetic clock gives beta = 0, so it is floored to keep the
// printed figure a number.
double sideband_dbc(double beta)
{
    return 20.0 * std::log10(std::max(beta, 1e-12) / 2.0);
}

std::string at_time(double t)
{
    return std::to_string(t * 1e9) + " ns";
}

}  // namespace

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold, double hysteresis)
{
    const double low = threshold - hysteresis / 2.0;
    const double high = threshold + hysteresis / 2.0;
    enum class State { unknown, armed, high } state = State::unknown;
    if (value[0] <= low)
        state = State::armed;
    else if (value[0] >= high)
        state = State::high;

    std::vector<double> edges;
    double candidate = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double v0 = value[i - 1];
        const double v1 = value[i];
        switch (state) {
        case State::armed:
            if (v0 < threshold && v1 >= threshold)
                candidate = crossing(time[i - 1], v0, time[i], v1, threshold);
            if (v1 >= high) {
                edges.push_back(candidate);
                state = State::high;
            }
            break;
        case State::high:
            if (v1 <= low)
                state = State::armed;
            break;
        case State::unknown:
            // A record that starts inside the band gives no edge until the
            // signal has been seen low.
            if (v1 <= low)
                state = State::armed;
            else if (v1 >= high)
                state = State::high;
            break;
        }
    }
    return edges;
}

std::vector<std::optional<double>> phase_errors(const std::vector<double>& ref,
                                                const std::vector<double>& fb, double period)
{
    std::vector<std::optional<double>> errors;
    errors.reserve(ref.size());
    for (double t_ref : ref) {
        std::optional<double> nearest;
        const auto after = std::lower_bound(fb.begin(), fb.end(), t_ref);
        if (after != fb.end())
            nearest = *after - t_ref;
        if (after != fb.begin()) {
            const double before = *(after - 1) - t_ref;
            if (!nearest || std::abs(before) < std::abs(*nearest))
                nearest = before;
        }
        if (nearest && std::abs(*nearest) > period / 2.0)
            nearest.reset();
        errors.push_back(nearest);
    }
    return errors;
}

EdgeFit fit_edges(const std::vector<double>& edges)
{
    const double n = static_cast<double>(edges.size());
    double mean_j = (n - 1.0) / 2.0;
    double mean_t = 0.0;
    for (double t : edges)
        mean_t += t / n;

    double s_jt = 0.0;
    double s_jj = 0.0;
    for (std::size_t j = 0; j < edges.size(); ++j) {
        const double dj = static_cast<double>(j) - mean_j;
        s_jt += dj * (edges[j] - mean_t);
        s_jj += dj * dj;
    }

    EdgeFit fit;
    fit.period = s_jt / s_jj;
    fit.t0 = mean_t - fit.period * mean_j;
    return fit;
}

double phase_deviation(const std::vector<double>& edges, const EdgeFit& fit, double frequency)
{
    std::complex<double> sum = 0.0;
    for (std::size_t j = 0; j < edges.size(); ++j) {
        const double nominal = static_cast<double>(j) * fit.period;
        const double theta = 2.0 * pi * (edges[j] - fit.t0 - nominal) / fit.period;
        sum += theta * std::polar(1.0, -2.0 * pi * frequency * nominal);
    }
    return 2.0 * std::abs(sum) / static_cast<double>(edges.size());
}

double mean_magnitude(const std::vector<double>& time, const std::vector<double>& value,
                      double start, double stop)
{
    double area = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double a = std::max(time[i - 1], start);
        const double b = std::min(time[i], stop);
        if (b <= a)
            continue;
        const double ya = interpolate(time[i - 1], value[i - 1], time[i], value[i], a);
        const double yb = interpolate(time[i - 1], value[i - 1], time[i], value[i], b);
        area += 0.5 * (std::abs(ya) + std::abs(yb)) * (b - a);
    }
    return area / (stop - start);
}

LoopFigures measure_loop(const Table& table, const LoopOptions& options)
{
    if (!(options.vdd > 0.0) || !(options.fref > 0.0) || options.window < 1)
        throw std::runtime_error("vdd, fref and window must be positive");
    const std::vector<double>& time = table.time();
    const double threshold = options.vdd / 2.0;
    const double hysteresis = hysteresis_fraction * options.vdd;
    const double ref_period = 1.0 / options.fref;

    // edges
    const auto ref = rising_edges(time, table.column(options.ref), threshold, hysteresis);
    const auto fb = rising_edges(time, table.column(options.fb), threshold, hysteresis);
    const auto clk = rising_edges(time, table.column(options.clk), threshold, hysteresis);
    const std::vector<double>& supply = table.column(options.supply);

    LoopFigures figures;
    figures.edges_ref = ref.size();
    figures.edges_fb = fb.size();
    figures.edges_clk = clk.size();

    // phase error at the detector
    const auto errors = phase_errors(ref, fb, ref_period);
    const auto first = std::find_if(errors.begin(), errors.end(), [](auto& e) { return e.has_value(); });
    const auto last = std::find_if(errors.rbegin(), errors.rend(), [](auto& e) { return e.has_value(); });
    if (first == errors.end())
        throw std::runtime_error("no ref edge has an fb edge within half a period");
    figures.step_ps = std::abs(**first) * 1e12;

    // window of the last reference cycles, ending at the last matched ref edge
    const std::size_t end = static_cast<std::size_t>(errors.rend() - last) - 1;
    const std::size_t cycles = static_cast<std::size_t>(options.window);
    if (end < cycles)
        throw std::runtime_error("only " + std::to_string(end) + " reference cycles end at a matched edge, window needs " +
                                 std::to_string(cycles));
    const std::size_t begin = end - cycles;
    const double start = ref[begin];
    const double stop = ref[end];

    double lowest = 0.0;
    double highest = 0.0;
    double sum = 0.0;
    for (std::size_t k = begin + 1; k <= end; ++k) {
        if (!errors[k])
            throw std::runtime_error("ref edge at " + at_time(ref[k]) + " inside the window has no fb edge");
        const double e = *errors[k];
        lowest = (k == begin + 1) ? e : std::min(lowest, e);
        highest = (k == begin + 1) ? e : std::max(highest, e);
        sum += e;
    }
    figures.wander_ps = (highest - lowest) * 1e12;
    figures.phase_ps = sum / static_cast<double>(cycles) * 1e12;

    // output clock over the window
    std::vector<double> window_clk;
    std::copy_if(clk.begin(), clk.end(), std::back_inserter(window_clk),
                 [&](double t) { return t >= start && t < stop; });
    if (window_clk.size() < 3)
        throw std::runtime_error("only " + std::to_string(window_clk.size()) + " clk edges in the window");
    const EdgeFit fit = fit_edges(window_clk);
    figures.fout_ghz = 1e-9 / fit.period;
    figures.spur_dbc = sideband_dbc(phase_deviation(window_clk, fit, options.fref));
    figures.spur2_dbc = sideband_dbc(phase_deviation(window_clk, fit, 2.0 * options.fref));

    // supply power over the window
    figures.power_mw = options.vdd * mean_magnitude(time, supply, start, stop) * 1e3;
    return figures;
}

}  // namespace bident
