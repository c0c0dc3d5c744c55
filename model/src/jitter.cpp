#include "jitter.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <set>
#include <stdexcept>

#include "isf.hpp"

namespace bident {

namespace {

constexpr double pi = 3.14159265358979323846;

// Points within this share of fmin or fmax count as reaching it, so that a
// frequency written in another format still covers the sweep
constexpr double reach = 1e-9;

std::string text_of(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

bool valid_name(const std::string& name)
{
    if (name.empty())
        return false;
    return std::all_of(name.begin(), name.end(), [](char c) {
        return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
    });
}

double closed_loop_gain(const LoopTerms& terms, double frequency)
{
    const std::complex<double> loop = terms.open_loop(frequency);
    return std::abs(loop / (1.0 + loop));
}

std::vector<double> log_grid(double low, double high, int intervals)
{
    std::vector<double> grid;
    for (int k = 0; k <= intervals; ++k)
        grid.push_back(k == intervals ? high : low * std::pow(high / low, static_cast<double>(k) / intervals));
    return grid;
}

void check_terms(const LoopTerms& terms)
{
    const struct {
        const char* name;
        double value;
    } positive[] = {{"KI", terms.ki}, {"Ip", terms.ip}, {"Ii", terms.ii}, {"gvi", terms.gvi},
                    {"CI", terms.ci}, {"N", terms.n}};
    for (const auto& term : positive)
        if (!(term.value > 0.0) || !std::isfinite(term.value))
            throw std::runtime_error(std::string("loop term ") + term.name + " must be positive, got " +
                                     text_of(term.value));
    if (!(terms.tau_r >= 0.0) || !std::isfinite(terms.tau_r))
        throw std::runtime_error("loop term tauR must not be negative, got " + text_of(terms.tau_r));
}

}  // namespace

SourceKind source_kind(const std::string& name)
{
    if (name == "input")
        return SourceKind::input;
    if (name == "ring")
        return SourceKind::ring;
    if (name == "vr")
        return SourceKind::vr;
    if (name == "ci")
        return SourceKind::ci;
    if (name == "output")
        return SourceKind::output;
    throw std::runtime_error("unknown kind '" + name + "'; the kinds are input, ring, vr, ci and output");
}

std::string kind_name(SourceKind kind)
{
    switch (kind) {
    case SourceKind::input:
        return "input";
    case SourceKind::ring:
        return "ring";
    case SourceKind::vr:
        return "vr";
    case SourceKind::ci:
        return "ci";
    case SourceKind::output:
        return "output";
    }
    return "?";
}

double NoiseSource::density(double frequency) const
{
    if (freq.size() < 2 || psd.size() != freq.size())
        throw std::runtime_error("source " + name + " needs two points or more");
    if (frequency < freq.front() && frequency >= freq.front() * (1.0 - reach))
        frequency = freq.front();
    if (frequency > freq.back() && frequency <= freq.back() * (1.0 + reach))
        frequency = freq.back();
    if (frequency < freq.front() || frequency > freq.back())
        throw std::runtime_error("source " + name + " has no points at " + text_of(frequency) + " Hz");

    const auto upper = std::upper_bound(freq.begin(), freq.end(), frequency);
    const std::size_t k = std::min<std::size_t>(upper - freq.begin(), freq.size() - 1) - 1;
    const double t = std::log(frequency / freq[k]) / std::log(freq[k + 1] / freq[k]);
    const double a = psd[k];
    const double b = psd[k + 1];
    if (a > 0.0 && b > 0.0)
        return std::exp(std::log(a) + t * (std::log(b) - std::log(a)));
    return a + t * (b - a);
}

std::vector<NoiseSource> read_sources_file(const std::string& path)
{
    const CsvTable table = read_csv_file(path);
    const std::size_t source = table.index("source");
    const std::size_t kind = table.index("kind");
    const std::size_t freq = table.index("freq_hz");
    const std::size_t psd = table.index("psd");

    std::vector<NoiseSource> sources;
    std::set<std::string> finished;
    for (std::size_t r = 0; r < table.rows.size(); ++r) {
        const std::string where = path + ":" + std::to_string(table.lines[r]) + ": ";
        const std::string& name = table.rows[r][source];
        if (!valid_name(name))
            throw std::runtime_error(where + "source name '" + name + "' is not letters, digits and underscores");
        if (name == "rj" || name == "total" || name == "freq_hz")
            throw std::runtime_error(where + "source name " + name +
                                     " is taken by the totals or the budget table");
        SourceKind row_kind;
        try {
            row_kind = source_kind(table.rows[r][kind]);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(where + error.what());
        }
        const double f = table.number(r, freq);
        const double s = table.number(r, psd);
        if (!(f > 0.0))
            throw std::runtime_error(where + "the frequency must be positive");
        if (s < 0.0)
            throw std::runtime_error(where + "the PSD must not be negative");

        // new group
        if (sources.empty() || sources.back().name != name) {
            if (!sources.empty())
                finished.insert(sources.back().name);
            if (finished.count(name))
                throw std::runtime_error(where + "rows of source " + name + " are not together");
            sources.push_back({name, row_kind, {}, {}});
        }
        NoiseSource& current = sources.back();
        if (current.kind != row_kind)
            throw std::runtime_error(where + "source " + name + " is given as " + kind_name(current.kind) +
                                     " and as " + kind_name(row_kind));
        if (!current.freq.empty() && !(f > current.freq.back()))
            throw std::runtime_error(where + "frequencies of source " + name + " must rise strictly");
        current.freq.push_back(f);
        current.psd.push_back(s);
    }
    for (const NoiseSource& item : sources)
        if (item.freq.size() < 2)
            throw std::runtime_error(path + ": source " + item.name + " has one point, it needs two or more");
    return sources;
}

double output_gain(const LoopTerms& terms, SourceKind kind, double frequency)
{
    const std::complex<double> loop = terms.open_loop(frequency);
    const double error = std::norm(1.0 / (1.0 + loop));
    const double omega = 2.0 * pi * frequency;
    const double pole = std::norm(std::complex<double>(1.0, omega * terms.tau_r));
    const double supply = terms.ki * terms.ki / (frequency * frequency * pole);
    switch (kind) {
    case SourceKind::input:
        return std::norm(terms.n * loop / (1.0 + loop));
    case SourceKind::ring:
        return error;
    case SourceKind::vr:
        return supply * error;
    case SourceKind::ci: {
        const double gain = terms.gvi / (omega * terms.ci);
        return gain * gain * supply * error;
    }
    case SourceKind::output:
        return 1.0;
    }
    throw std::logic_error("unhandled source kind");
}

LoopResponse loop_response(const LoopTerms& terms, int points_per_decade)
{
    check_terms(terms);
    if (points_per_decade < 1)
        throw std::runtime_error("the response search needs one point a decade or more");
    LoopResponse response;

    // crossover: |L| falls with f, so bracket it from the first-order guess
    const auto magnitude = [&](double f) { return std::abs(terms.open_loop(f)); };
    const double guess = terms.ki * terms.ip / (2.0 * pi * terms.n);
    double low = guess;
    double high = guess;
    for (int i = 0; magnitude(low) < 1.0; ++i) {
        if (i > 2000)
            throw std::runtime_error("no crossover below the first-order guess");
        low /= 2.0;
    }
    for (int i = 0; magnitude(high) >= 1.0; ++i) {
        if (i > 2000)
            throw std::runtime_error("no crossover above the first-order guess");
        high *= 2.0;
    }
    for (int i = 0; i < 200 && high > low * (1.0 + 1e-14); ++i) {
        const double middle = std::sqrt(low * high);
        (magnitude(middle) >= 1.0 ? low : high) = middle;
    }
    response.crossover = std::sqrt(low * high);

    // Three decades either side hold the -3 dB point, because there |L| is
    // above 1000 and below 1/1000
    const std::vector<double> grid =
        log_grid(response.crossover * 1e-3, response.crossover * 1e3, 6 * points_per_decade);
    std::vector<double> gain;
    for (double f : grid)
        gain.push_back(closed_loop_gain(terms, f));

    const double corner = std::sqrt(0.5);
    std::size_t last = grid.size() - 1;
    while (last > 0 && gain[last] < corner)
        --last;
    if (last + 1 >= grid.size() || gain[last] < corner)
        throw std::runtime_error("the closed-loop gain does not cross -3 dB near the crossover");
    low = grid[last];
    high = grid[last + 1];
    for (int i = 0; i < 200 && high > low * (1.0 + 1e-14); ++i) {
        const double middle = std::sqrt(low * high);
        (closed_loop_gain(terms, middle) >= corner ? low : high) = middle;
    }
    response.bandwidth = std::sqrt(low * high);

    // Peak refined by golden section on log f. The gain tends to 1 at low
    // frequencies, so it is never under 0 dB.
    const std::size_t best = std::max_element(gain.begin(), gain.end()) - gain.begin();
    double a = std::log(grid[best == 0 ? 0 : best - 1]);
    double b = std::log(grid[std::min(best + 1, grid.size() - 1)]);
    const double ratio = 0.5 * (std::sqrt(5.0) - 1.0);
    double c = b - ratio * (b - a);
    double d = a + ratio * (b - a);
    double gc = closed_loop_gain(terms, std::exp(c));
    double gd = closed_loop_gain(terms, std::exp(d));
    for (int i = 0; i < 60; ++i) {
        if (gc > gd) {
            b = d;
            d = c;
            gd = gc;
            c = b - ratio * (b - a);
            gc = closed_loop_gain(terms, std::exp(c));
        } else {
            a = c;
            c = d;
            gc = gd;
            d = a + ratio * (b - a);
            gd = closed_loop_gain(terms, std::exp(d));
        }
    }
    const double peak = std::max({gc, gd, gain[best]});
    response.peaking_db = std::max(0.0, 20.0 * std::log10(peak));
    return response;
}

JitterBudget jitter_budget(const LoopTerms& terms, const std::vector<NoiseSource>& sources,
                           const JitterOptions& options)
{
    check_terms(terms);
    if (!(options.f0 > 0.0))
        throw std::runtime_error("f0 must be positive");
    if (!(options.fmin > 0.0) || !(options.fmax > options.fmin))
        throw std::runtime_error("the sweep needs 0 < fmin < fmax");
    if (options.points_per_decade < 1)
        throw std::runtime_error("the sweep needs one point a decade or more");
    if (sources.empty())
        throw std::runtime_error("no noise source");
    for (const NoiseSource& source : sources)
        if (source.freq.size() < 2 || source.freq.front() > options.fmin * (1.0 + reach) ||
            source.freq.back() < options.fmax * (1.0 - reach))
            throw std::runtime_error("source " + source.name + " does not cover " + text_of(options.fmin) +
                                     " to " + text_of(options.fmax) + " Hz");

    JitterBudget budget;
    const int intervals =
        static_cast<int>(std::ceil(std::log10(options.fmax / options.fmin) * options.points_per_decade - 1e-9));
    budget.freq = log_grid(options.fmin, options.fmax, std::max(intervals, 1));

    // Trapezoid on ln f of f S_out, exact where f S_out is a straight line in ln f
    double variance_sum = 0.0;
    for (const NoiseSource& source : sources) {
        std::vector<double> output;
        for (double f : budget.freq)
            output.push_back(output_gain(terms, source.kind, f) * source.density(f));
        double variance = 0.0;
        for (std::size_t k = 0; k + 1 < budget.freq.size(); ++k)
            variance += 0.5 * (budget.freq[k] * output[k] + budget.freq[k + 1] * output[k + 1]) *
                        std::log(budget.freq[k + 1] / budget.freq[k]);
        budget.output.push_back(std::move(output));
        budget.jitter.push_back(std::sqrt(variance) / (2.0 * pi * options.f0));
        variance_sum += variance;
    }
    budget.total = std::sqrt(variance_sum) / (2.0 * pi * options.f0);
    budget.response = loop_response(terms, options.points_per_decade);
    return budget;
}

void write_budget_file(const std::string& path, const std::vector<NoiseSource>& sources,
                       const JitterBudget& budget)
{
    FILE* out = std::fopen(path.c_str(), "w");
    if (!out)
        throw std::runtime_error(path + ": cannot write");
    const auto dbc = [](double s) { return s / 2.0 > 1e-30 ? 10.0 * std::log10(s / 2.0) : -300.0; };
    std::fprintf(out, "freq_hz");
    for (const NoiseSource& source : sources)
        std::fprintf(out, ",%s", source.name.c_str());
    std::fprintf(out, ",total\n");
    for (std::size_t k = 0; k < budget.freq.size(); ++k) {
        std::fprintf(out, "%.9g", budget.freq[k]);
        double total = 0.0;
        for (const std::vector<double>& output : budget.output) {
            std::fprintf(out, ",%.6f", dbc(output[k]));
            total += output[k];
        }
        std::fprintf(out, ",%.6f\n", dbc(total));
    }
    if (std::fclose(out) != 0)
        throw std::runtime_error(path + ": write failed");
}

}  // namespace bident
