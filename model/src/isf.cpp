// Impulse sensitivity of a free-running ring and its phase noise
#include "isf.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <numeric>
#include <sstream>
#include <stdexcept>

#include "loop_measure.hpp"

namespace bident {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double two_pi = 2.0 * pi;
constexpr double hysteresis_fraction = 0.1;
constexpr double large_step_fraction = 0.1;
constexpr double floor_dbc = -300.0;
constexpr int noise_grid = 4096;

std::string seconds(double t)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g ns", t * 1e9);
    return text;
}

double wrap(double theta)
{
    double wrapped = std::fmod(theta, two_pi);
    if (wrapped < 0.0)
        wrapped += two_pi;
    return wrapped;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t,
                const std::string& what)
{
    if (t < time.front() || t > time.back())
        throw std::runtime_error(what + ": " + seconds(t) + " is outside the record (" +
                                 seconds(time.front()) + " to " + seconds(time.back()) + ")");
    const auto upper = std::lower_bound(time.begin(), time.end(), t);
    const std::size_t k = upper - time.begin();
    if (k == 0)
        return value.front();
    const double share = (t - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

double mean(const std::vector<double>& values)
{
    return std::accumulate(values.begin(), values.end(), 0.0) / static_cast<double>(values.size());
}

double median(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    const std::size_t n = values.size();
    return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

std::string column_of(const std::string& node)
{
    return "v(" + node + ")";
}

// Range of one column over t >= start
std::pair<double, double> range_from(const std::vector<double>& time, const std::vector<double>& value,
                                     double start)
{
    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] >= start) {
            low = std::min(low, value[i]);
            high = std::max(high, value[i]);
        }
    return {low, high};
}

struct Edges {
    std::vector<double> times;
    double level = 0.0;
    double hysteresis = 0.0;
    double period = 0.0;
    double start = 0.0;
};

// Edges of the reference at mid-swing. A first pass over the second half of
// the record gives a rough period, so the swing can then be taken from three
// cycles before the first kick and the start-up from .ic stays out of it.
Edges reference_edges(const std::vector<double>& time, const std::vector<double>& value,
                      double first_kick, const std::string& what)
{
    const auto [rough_low, rough_high] = range_from(time, value, 0.5 * (time.front() + time.back()));
    if (!(rough_high > rough_low))
        throw std::runtime_error(what + ": the reference does not swing");
    const std::vector<double> rough =
        rising_edges(time, value, 0.5 * (rough_low + rough_high),
                     hysteresis_fraction * (rough_high - rough_low));
    if (rough.size() < 3)
        throw std::runtime_error(what + ": " + std::to_string(rough.size()) +
                                 " rising edges in the reference, 3 at least are needed");
    std::vector<double> spacing(rough.size() - 1);
    for (std::size_t k = 1; k < rough.size(); ++k)
        spacing[k - 1] = rough[k] - rough[k - 1];

    Edges edges;
    edges.start = std::max(time.front(), first_kick - 3.0 * median(spacing));
    const auto [low, high] = range_from(time, value, edges.start);
    edges.level = 0.5 * (low + high);
    edges.hysteresis = hysteresis_fraction * (high - low);
    edges.times = rising_edges(time, value, edges.level, edges.hysteresis);

    std::vector<double> settled;
    for (double t : edges.times)
        if (t >= edges.start)
            settled.push_back(t);
    if (settled.size() < 3)
        throw std::runtime_error(what + ": " + std::to_string(settled.size()) +
                                 " rising edges in the reference from " + seconds(edges.start) +
                                 ", 3 at least are needed");
    edges.period = (settled.back() - settled.front()) / static_cast<double>(settled.size() - 1);
    return edges;
}

struct EdgePair {
    double reference = 0.0;
    double kicked = 0.0;
};

}  // namespace

NodeIsf extract_isf(const Table& reference, const Table& kicked, const std::vector<double>& kick_times,
                    const ExtractOptions& options)
{
    if (kick_times.empty())
        throw std::runtime_error("no kick times");
    for (std::size_t j = 1; j < kick_times.size(); ++j)
        if (!(kick_times[j] > kick_times[j - 1]))
            throw std::runtime_error("kick times must increase");
    if (!(options.charge != 0.0) || !std::isfinite(options.charge))
        throw std::runtime_error("the kick charge must be a non-zero number");
    if (!(options.width > 0.0))
        throw std::runtime_error("the kick width must be positive");
    if (options.average < 1)
        throw std::runtime_error("at least one edge must be averaged");

    const std::string observe = options.observe.empty() ? options.node : options.observe;
    const std::string what = "node " + options.node;
    const std::vector<double>& ref_time = reference.time();
    const std::vector<double>& kick_time = kicked.time();
    const std::vector<double>& ref_observe = reference.column(column_of(observe));
    const std::vector<double>& kick_observe = kicked.column(column_of(observe));
    const std::vector<double>& ref_node = reference.column(column_of(options.node));
    const std::vector<double>& kick_node = kicked.column(column_of(options.node));

    // edges and swing
    const Edges edges = reference_edges(ref_time, ref_observe, kick_times.front(), what);
    const double period = edges.period;
    const std::vector<double> kicked_edges =
        rising_edges(kick_time, kick_observe, edges.level, edges.hysteresis);
    const auto [node_low, node_high] = range_from(ref_time, ref_node, edges.start);
    const double swing = node_high - node_low;
    if (kick_times.front() - options.width / 2.0 < edges.times.front())
        throw std::runtime_error(what + ": the first kick comes before the reference's first edge");

    // pair every settled reference edge with the nearest kicked edge
    std::vector<EdgePair> pairs;
    for (double t : edges.times) {
        if (t < edges.start || t > kick_time.back() - period / 2.0)
            continue;
        const auto after = std::lower_bound(kicked_edges.begin(), kicked_edges.end(), t);
        double nearest = std::numeric_limits<double>::infinity();
        if (after != kicked_edges.end())
            nearest = *after;
        if (after != kicked_edges.begin() && std::abs(*(after - 1) - t) < std::abs(nearest - t))
            nearest = *(after - 1);
        if (!(std::abs(nearest - t) < period / 2.0))
            throw std::runtime_error(what + ": no kicked edge within half a cycle of the reference edge at " +
                                     seconds(t) + "; the kicked run slipped or stopped");
        pairs.push_back({t, nearest});
    }

    NodeIsf result;
    result.node = options.node;
    result.period = period;
    result.swing = swing;
    if (!(swing > 0.0))
        throw std::runtime_error(what + ": the node does not swing in the reference");

    std::vector<double> steps;
    for (std::size_t j = 0; j < kick_times.size(); ++j) {
        const double centre = kick_times[j];
        const double start = centre - options.width / 2.0;
        const double stop = centre + options.width / 2.0;
        const double next_start = j + 1 < kick_times.size()
                                      ? kick_times[j + 1] - options.width / 2.0
                                      : std::numeric_limits<double>::infinity();
        const std::string kick = what + ", kick " + std::to_string(j) + " at " + seconds(centre);

        // settled offsets before this kick and before the next
        std::vector<double> before;
        std::vector<double> after;
        for (const EdgePair& pair : pairs) {
            if (pair.reference < start && pair.kicked < start)
                before.push_back(pair.kicked - pair.reference);
            if (pair.reference > centre + options.settle_cycles * period && pair.reference < next_start &&
                pair.kicked < next_start)
                after.push_back(pair.kicked - pair.reference);
        }
        if (before.empty())
            throw std::runtime_error(kick + ": no settled edge before it");
        if (after.empty())
            throw std::runtime_error(kick + ": no edge settled " + std::to_string(options.settle_cycles) +
                                     " cycles after it before the next kick or the end of the record");
        const std::size_t keep = static_cast<std::size_t>(options.average);
        if (before.size() > keep)
            before.erase(before.begin(), before.end() - keep);
        if (after.size() > keep)
            after.erase(after.begin(), after.end() - keep);
        const double offset = mean(before);

        KickMeasure measure;
        measure.time = centre;
        measure.delta_t = mean(after) - offset;
        measure.delta_phi = -two_pi * measure.delta_t / period;

        // Phase on the reference's own edges. The kicked run already carries
        // the earlier kicks' shifts, so it sits where the reference was one
        // offset earlier.
        const double seen = centre - offset;
        const auto next_edge = std::upper_bound(edges.times.begin(), edges.times.end(), seen);
        if (next_edge == edges.times.begin() || next_edge == edges.times.end())
            throw std::runtime_error(kick + ": no reference edge on both sides");
        const double rise = *(next_edge - 1);
        measure.theta = wrap(two_pi * (seen - rise) / (*next_edge - rise));

        // voltage step across the pulse, against the reference at the same phase
        const double jump_after = value_at(kick_time, kick_node, stop, kick) -
                                  value_at(ref_time, ref_node, stop - offset, kick);
        const double jump_before = value_at(kick_time, kick_node, start, kick) -
                                   value_at(ref_time, ref_node, start - offset, kick);
        measure.delta_v = jump_after - jump_before;
        measure.c_node = options.charge / measure.delta_v;
        if (std::abs(measure.delta_v) > large_step_fraction * swing)
            result.warnings.push_back(kick + ": the step of " + std::to_string(measure.delta_v * 1e3) +
                                      " mV is over a tenth of the swing, so the shift may not be linear");
        if (measure.c_node > 0.0 && std::isfinite(measure.c_node))
            steps.push_back(measure.c_node);
        measure.gamma_per_qmax = measure.delta_phi / options.charge;
        result.kicks.push_back(measure);
    }

    // node capacitance from the kicks that stepped the right way
    if (2 * steps.size() < kick_times.size())
        throw std::runtime_error(what + ": only " + std::to_string(steps.size()) + " of " +
                                 std::to_string(kick_times.size()) +
                                 " kicks stepped the node in the sense of the charge");
    result.c_node = median(steps);
    result.qmax = result.c_node * swing;
    for (KickMeasure& measure : result.kicks)
        measure.gamma = measure.gamma_per_qmax * result.qmax;

    std::sort(result.kicks.begin(), result.kicks.end(),
              [](const KickMeasure& a, const KickMeasure& b) { return a.theta < b.theta; });
    std::vector<double> theta;
    std::vector<double> gamma;
    for (const KickMeasure& measure : result.kicks) {
        theta.push_back(measure.theta);
        gamma.push_back(measure.gamma);
    }
    const CycleStats stats = cycle_stats(theta, gamma);
    result.gamma_rms = stats.rms;
    result.gamma_dc = stats.mean;
    return result;
}

namespace {

std::vector<std::pair<double, double>> sorted_samples(const std::vector<double>& theta,
                                                      const std::vector<double>& value)
{
    if (theta.empty() || theta.size() != value.size())
        throw std::runtime_error("periodic samples: phases and values differ in number or are empty");
    std::vector<std::pair<double, double>> samples;
    for (std::size_t k = 0; k < theta.size(); ++k)
        samples.emplace_back(wrap(theta[k]), value[k]);
    std::sort(samples.begin(), samples.end());
    return samples;
}

}  // namespace

CycleStats cycle_stats(const std::vector<double>& theta, const std::vector<double>& value)
{
    const auto samples = sorted_samples(theta, value);
    CycleStats stats;
    if (samples.size() == 1) {
        stats.mean = samples[0].second;
        stats.rms = std::abs(samples[0].second);
        return stats;
    }

    // exact integrals of the straight segments, the last one wrapping round
    double sum = 0.0;
    double square = 0.0;
    for (std::size_t k = 0; k < samples.size(); ++k) {
        const auto& [t0, a] = samples[k];
        const bool last = k + 1 == samples.size();
        const double t1 = last ? samples[0].first + two_pi : samples[k + 1].first;
        const double b = last ? samples[0].second : samples[k + 1].second;
        const double h = t1 - t0;
        sum += h * (a + b) / 2.0;
        square += h * (a * a + a * b + b * b) / 3.0;
    }
    stats.mean = sum / two_pi;
    stats.rms = std::sqrt(square / two_pi);
    return stats;
}

double periodic_interpolate(const std::vector<double>& theta, const std::vector<double>& value,
                            double phase)
{
    const auto samples = sorted_samples(theta, value);
    if (samples.size() == 1)
        return samples[0].second;
    const double x = wrap(phase);
    const auto upper = std::upper_bound(samples.begin(), samples.end(), x,
                                        [](double t, const auto& sample) { return t < sample.first; });
    double t0, a, t1, b;
    if (upper == samples.begin() || upper == samples.end()) {
        t0 = samples.back().first;
        a = samples.back().second;
        t1 = samples.front().first + two_pi;
        b = samples.front().second;
    } else {
        t0 = (upper - 1)->first;
        a = (upper - 1)->second;
        t1 = upper->first;
        b = upper->second;
    }
    const double y = x < t0 ? x + two_pi : x;
    return t1 > t0 ? a + (b - a) * (y - t0) / (t1 - t0) : a;
}

double phase_shift_rad(double qmax, double charge, double gamma)
{
    if (!(qmax > 0.0))
        throw std::runtime_error("qmax must be positive");
    return gamma * charge / qmax;
}

double edge_shift_s(double qmax, double charge, double gamma, double f0)
{
    if (!(f0 > 0.0))
        throw std::runtime_error("f0 must be positive");
    return phase_shift_rad(qmax, charge, gamma) / (two_pi * f0);
}

// CSV tables

namespace {

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split_commas(const std::string& line)
{
    std::vector<std::string> fields;
    std::stringstream stream(line);
    std::string field;
    while (std::getline(stream, field, ','))
        fields.push_back(trim(field));
    if (!line.empty() && line.back() == ',')
        fields.push_back("");
    return fields;
}

}  // namespace

std::size_t CsvTable::index(const std::string& name) const
{
    for (std::size_t c = 0; c < names.size(); ++c)
        if (names[c] == name)
            return c;
    throw std::runtime_error(source + ": no column '" + name + "'");
}

double CsvTable::number(std::size_t row, std::size_t column) const
{
    const std::string& word = rows[row][column];
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(source + ":" + std::to_string(lines[row]) + ": '" + word +
                                 "' in column " + names[column] + " is not a number");
    return value;
}

CsvTable read_csv_file(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    CsvTable table;
    table.source = path;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string text = trim(line);
        if (text.empty() || text[0] == '#')
            continue;
        std::vector<std::string> fields = split_commas(text);
        if (table.names.empty()) {
            table.names = fields;
            continue;
        }
        if (fields.size() != table.names.size())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": " +
                                     std::to_string(fields.size()) + " fields, header has " +
                                     std::to_string(table.names.size()));
        table.rows.push_back(std::move(fields));
        table.lines.push_back(number);
    }
    if (table.names.empty())
        throw std::runtime_error(path + ": no header");
    if (table.rows.empty())
        throw std::runtime_error(path + ": no rows");
    return table;
}

std::vector<IsfSample> read_isf_file(const std::string& path)
{
    const CsvTable table = read_csv_file(path);
    const std::size_t node = table.index("node");
    const std::size_t theta = table.index("theta_rad");
    const std::size_t gamma = table.index("gamma");
    const std::size_t per_qmax = table.index("gamma_per_qmax");
    std::vector<IsfSample> samples;
    for (std::size_t r = 0; r < table.rows.size(); ++r) {
        if (table.rows[r][node].empty())
            throw std::runtime_error(path + ":" + std::to_string(table.lines[r]) + ": no node name");
        samples.push_back({table.rows[r][node], table.number(r, theta), table.number(r, gamma),
                           table.number(r, per_qmax)});
    }
    return samples;
}

void write_isf_file(const std::string& path, const std::vector<NodeIsf>& nodes)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error(path + ": cannot write");
    out << "node,theta_rad,gamma,gamma_per_qmax\n";
    char line[256];
    for (const NodeIsf& node : nodes)
        for (const KickMeasure& kick : node.kicks) {
            std::snprintf(line, sizeof line, "%s,%.9g,%.9g,%.9g\n", node.node.c_str(), kick.theta,
                          kick.gamma, kick.gamma_per_qmax);
            out << line;
        }
    if (!out)
        throw std::runtime_error(path + ": write failed");
}

void write_detail_file(const std::string& path, const NodeIsf& node)
{
    std::vector<KickMeasure> kicks = node.kicks;
    std::sort(kicks.begin(), kicks.end(),
              [](const KickMeasure& a, const KickMeasure& b) { return a.time < b.time; });
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error(path + ": cannot write");
    out << "time_s,theta_rad,delta_t_s,delta_phi_rad,delta_v_v,c_node_f,gamma,gamma_per_qmax\n";
    char line[320];
    for (const KickMeasure& kick : kicks) {
        std::snprintf(line, sizeof line, "%.12e,%.9g,%.9g,%.9g,%.9g,%.9g,%.9g,%.9g\n", kick.time,
                      kick.theta, kick.delta_t, kick.delta_phi, kick.delta_v, kick.c_node, kick.gamma,
                      kick.gamma_per_qmax);
        out << line;
    }
    if (!out)
        throw std::runtime_error(path + ": write failed");
}

std::vector<SpectrumSample> read_spectra_file(const std::string& path)
{
    const CsvTable table = read_csv_file(path);
    const std::size_t node = table.index("node");
    const std::size_t theta = table.index("theta_rad");
    const std::size_t freq = table.index("freq_hz");
    const std::size_t density = table.index("s_a2_per_hz");
    std::vector<SpectrumSample> samples;
    for (std::size_t r = 0; r < table.rows.size(); ++r) {
        const std::string where = path + ":" + std::to_string(table.lines[r]) + ": ";
        SpectrumSample sample{table.rows[r][node], table.number(r, theta), table.number(r, freq),
                              table.number(r, density)};
        if (sample.node.empty())
            throw std::runtime_error(where + "no node name");
        if (!(sample.freq > 0.0))
            throw std::runtime_error(where + "the frequency must be positive");
        if (sample.density < 0.0)
            throw std::runtime_error(where + "the density must not be negative");
        samples.push_back(sample);
    }
    return samples;
}

// Noise

SpectrumFit fit_spectrum(const std::vector<double>& freq, const std::vector<double>& density)
{
    if (freq.size() != density.size() || freq.size() < 2)
        throw std::runtime_error("a spectrum needs two frequencies at least");
    const double top = *std::max_element(freq.begin(), freq.end());
    if (*std::min_element(freq.begin(), freq.end()) == top)
        throw std::runtime_error("a spectrum needs two different frequencies");
    const double largest = *std::max_element(density.begin(), density.end());
    SpectrumFit fit;
    if (!(largest > 0.0))
        return fit;

    // Weights make the error relative. A zero point is floored far below the
    // rest rather than left out, so it still pulls the fit down.
    double uu = 0.0, ux = 0.0, xx = 0.0, uy = 0.0, xy = 0.0;
    for (std::size_t i = 0; i < freq.size(); ++i) {
        const double weight = 1.0 / std::max(density[i], 1e-9 * largest);
        const double u = weight;
        const double x = weight * top / freq[i];
        const double y = weight * density[i];
        uu += u * u;
        ux += u * x;
        xx += x * x;
        uy += u * y;
        xy += x * y;
    }
    const double det = uu * xx - ux * ux;
    double white = det > 0.0 ? (uy * xx - ux * xy) / det : uy / uu;
    double flicker = det > 0.0 ? (uu * xy - ux * uy) / det : 0.0;
    if (flicker < 0.0) {
        flicker = 0.0;
        white = uy / uu;
    }
    if (white < 0.0) {
        white = 0.0;
        flicker = xy / xx;
    }
    // Rounding leaves a trace of the other part on a pure spectrum, so a part
    // under 1e-9 of the other over the whole sweep is taken as absent.
    const double bottom = *std::min_element(freq.begin(), freq.end());
    if (flicker * top / bottom < 1e-9 * white)
        flicker = 0.0;
    if (white < 1e-9 * flicker)
        white = 0.0;
    fit.white = white;
    fit.flicker = flicker * top;
    for (std::size_t i = 0; i < freq.size(); ++i)
        if (density[i] > 0.0)
            fit.worst_error = std::max(
                fit.worst_error, std::abs((fit.white + fit.flicker / freq[i]) / density[i] - 1.0));
    return fit;
}

namespace {

double to_dbc(double s_phi)
{
    return s_phi > 0.0 ? std::max(floor_dbc, 10.0 * std::log10(s_phi / 2.0)) : floor_dbc;
}

struct PhaseSeries {
    std::vector<double> theta;
    std::vector<double> value;
};

}  // namespace

double PhaseNoise::white_dbc(double f) const { return to_dbc(white / (f * f)); }
double PhaseNoise::flicker_dbc(double f) const { return to_dbc(flicker / (f * f * f)); }
double PhaseNoise::l_dbc(double f) const { return to_dbc(s_phi(f)); }

PhaseNoise combine_noise(const std::vector<IsfSample>& isf, const std::vector<SpectrumSample>& spectra)
{
    std::map<std::string, PhaseSeries> sensitivity;
    for (const IsfSample& sample : isf) {
        sensitivity[sample.node].theta.push_back(sample.theta);
        sensitivity[sample.node].value.push_back(sample.gamma_per_qmax);
    }

    // one spectrum a node and phase
    std::map<std::string, std::map<double, std::pair<std::vector<double>, std::vector<double>>>> sweeps;
    for (const SpectrumSample& sample : spectra) {
        if (!sensitivity.count(sample.node))
            throw std::runtime_error("spectra of node " + sample.node + ", which the ISF does not hold");
        auto& sweep = sweeps[sample.node][wrap(sample.theta)];
        sweep.first.push_back(sample.freq);
        sweep.second.push_back(sample.density);
    }
    if (sweeps.empty())
        throw std::runtime_error("no spectra");

    PhaseNoise noise;
    for (const auto& entry : sensitivity)
        if (!sweeps.count(entry.first))
            noise.unused_isf_nodes.push_back(entry.first);

    for (const auto& [node, by_phase] : sweeps) {
        PhaseSeries white;
        PhaseSeries flicker;
        NodeNoise result;
        result.node = node;
        for (const auto& [theta, sweep] : by_phase) {
            SpectrumFit fit;
            try {
                fit = fit_spectrum(sweep.first, sweep.second);
            } catch (const std::runtime_error& error) {
                throw std::runtime_error("node " + node + " at theta " + std::to_string(theta) + ": " +
                                         error.what());
            }
            white.theta.push_back(theta);
            white.value.push_back(fit.white);
            flicker.theta.push_back(theta);
            flicker.value.push_back(std::sqrt(fit.flicker));
            result.worst_fit_error = std::max(result.worst_fit_error, fit.worst_error);
        }

        // Averages over the cycle on a fine grid. The white term weighs the
        // effective ISF squared, the flicker term its mean, with alpha taken
        // from the spectra's own spread over the phase. The flicker part is
        // interpolated as a current (its square root), as it enters the mean.
        const PhaseSeries& gamma = sensitivity.at(node);
        double white_sum = 0.0;
        double flicker_sum = 0.0;
        for (int k = 0; k < noise_grid; ++k) {
            const double theta = two_pi * (k + 0.5) / noise_grid;
            const double g = periodic_interpolate(gamma.theta, gamma.value, theta);
            const double w = periodic_interpolate(white.theta, white.value, theta);
            const double root = periodic_interpolate(flicker.theta, flicker.value, theta);
            white_sum += g * g * w;
            flicker_sum += g * root;
        }
        const double white_mean = white_sum / noise_grid;
        const double flicker_mean = flicker_sum / noise_grid;
        result.white = white_mean / (two_pi * two_pi);
        result.flicker = flicker_mean * flicker_mean / (two_pi * two_pi);
        noise.white += result.white;
        noise.flicker += result.flicker;
        noise.nodes.push_back(result);
    }
    return noise;
}

}  // namespace bident
