// Phase error, spur and power of a closed-loop transient
#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace bident {

// Times where value rises through threshold. The signal must fall below
// threshold - hysteresis/2 to arm and rise above threshold + hysteresis/2 to
// fire, and the edge is the last threshold crossing before it fires.
std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold, double hysteresis);

// For each ref edge, t_fb - t_ref of the nearest fb edge, or nothing when no
// fb edge lies within half a period. Positive means fb lags.
std::vector<std::optional<double>> phase_errors(const std::vector<double>& ref,
                                                const std::vector<double>& fb, double period);

// Least-squares line t_j = t0 + j * period through consecutive edges
struct EdgeFit {
    double t0 = 0.0;
    double period = 0.0;
};
EdgeFit fit_edges(const std::vector<double>& edges);

// Peak phase deviation (rad) of the edges at frequency, from the Fourier
// component of theta_j = 2 pi (t_j - t0 - j period) / period
double phase_deviation(const std::vector<double>& edges, const EdgeFit& fit, double frequency);

// Mean of |value| over [start, stop], trapezoid rule on the sample points
double mean_magnitude(const std::vector<double>& time, const std::vector<double>& value,
                      double start, double stop);

struct LoopOptions {
    double vdd = 0.0;
    double fref = 0.0;
    std::string ref = "v(ref)";
    std::string fb = "v(fb)";
    std::string clk = "v(clk)";
    std::string supply = "i(vdd_meas)";
    int window = 20;
};

struct LoopFigures {
    double step_ps = 0.0;
    double wander_ps = 0.0;
    double phase_ps = 0.0;
    double fout_ghz = 0.0;
    double spur_dbc = 0.0;
    double spur2_dbc = 0.0;
    double power_mw = 0.0;
    std::size_t edges_ref = 0;
    std::size_t edges_fb = 0;
    std::size_t edges_clk = 0;
};

// Throws std::runtime_error when a column is absent or the record holds too
// few edges for the window.
LoopFigures measure_loop(const Table& table, const LoopOptions& options);

}  // namespace bident
