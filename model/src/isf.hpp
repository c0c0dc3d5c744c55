// Impulse sensitivity of a free-running ring and its phase noise
#pragma once

#include <string>
#include <vector>

#include "waveform.hpp"

namespace bident {

// One kick as read from the reference and kicked records. Times in s, phases
// in rad, delta_t is t_kicked - t_reference of the settled edges (positive
// when the kick delays them), and delta_phi = -2 pi delta_t / T.
struct KickMeasure {
    double time = 0.0;
    double theta = 0.0;
    double delta_t = 0.0;
    double delta_phi = 0.0;
    double delta_v = 0.0;
    double c_node = 0.0;
    double gamma = 0.0;
    double gamma_per_qmax = 0.0;
};

struct NodeIsf {
    std::string node;
    double period = 0.0;
    double swing = 0.0;
    double c_node = 0.0;
    double qmax = 0.0;
    double gamma_rms = 0.0;
    double gamma_dc = 0.0;
    std::vector<KickMeasure> kicks;  // sorted by theta
    std::vector<std::string> warnings;
};

struct ExtractOptions {
    std::string node;     // the kicked node, read as column v(node)
    std::string observe;  // node whose rising edges give the phase; empty for the kicked node
    double charge = 0.0;  // C per kick
    double width = 0.0;   // base width of the current pulse, s
    int average = 2;      // edges averaged on either side of a kick
    double settle_cycles = 2.0;
};

// Kick times are the pulse centres. Throws std::runtime_error when a column
// is absent, the records hold too few edges, the kicks are too close to settle
// or the kicked run slips by half a cycle.
NodeIsf extract_isf(const Table& reference, const Table& kicked, const std::vector<double>& kick_times,
                    const ExtractOptions& options);

// Mean and rms over the cycle of samples at the given phases, joined by
// straight lines and wrapped at 2 pi
struct CycleStats {
    double mean = 0.0;
    double rms = 0.0;
};
CycleStats cycle_stats(const std::vector<double>& theta, const std::vector<double>& value);

// Value at phase of the same periodic line through the samples
double periodic_interpolate(const std::vector<double>& theta, const std::vector<double>& value,
                            double phase);

// Edge advance of one kick: returns rad, and s at f0 through edge_shift_s
double phase_shift_rad(double qmax, double charge, double gamma);
double edge_shift_s(double qmax, double charge, double gamma, double f0);

// Small CSV tables: a header row of names, then rows of the same length
struct CsvTable {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<std::string>> rows;
    std::vector<std::size_t> lines;

    std::size_t index(const std::string& name) const;
    double number(std::size_t row, std::size_t column) const;
};
CsvTable read_csv_file(const std::string& path);

struct IsfSample {
    std::string node;
    double theta = 0.0;
    double gamma = 0.0;
    double gamma_per_qmax = 0.0;
};
std::vector<IsfSample> read_isf_file(const std::string& path);
void write_isf_file(const std::string& path, const std::vector<NodeIsf>& nodes);

// Every figure of every kick of one node, in time order
void write_detail_file(const std::string& path, const NodeIsf& node);

struct SpectrumSample {
    std::string node;
    double theta = 0.0;
    double freq = 0.0;
    double density = 0.0;  // A^2/Hz, one-sided
};
std::vector<SpectrumSample> read_spectra_file(const std::string& path);

// S(f) = white + flicker / f, fitted on the relative error of every point
struct SpectrumFit {
    double white = 0.0;    // A^2/Hz
    double flicker = 0.0;  // A^2, so S_flicker(f) = flicker / f
    double worst_error = 0.0;
};
SpectrumFit fit_spectrum(const std::vector<double>& freq, const std::vector<double>& density);

// Phase PSD of every node as white / f^2 + flicker / f^3 (rad^2/Hz, one-sided)
struct NodeNoise {
    std::string node;
    double white = 0.0;    // rad^2 Hz
    double flicker = 0.0;  // rad^2 Hz^2
    double worst_fit_error = 0.0;
};

struct PhaseNoise {
    std::vector<NodeNoise> nodes;
    std::vector<std::string> unused_isf_nodes;
    double white = 0.0;
    double flicker = 0.0;

    double s_phi(double f) const { return white / (f * f) + flicker / (f * f * f); }
    double white_dbc(double f) const;
    double flicker_dbc(double f) const;
    double l_dbc(double f) const;
};

PhaseNoise combine_noise(const std::vector<IsfSample>& isf, const std::vector<SpectrumSample>& spectra);

}  // namespace bident
