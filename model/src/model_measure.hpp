// Lock time, bandwidth and agreement figures of the loop model
#pragma once

#include <complex>
#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "loop_equation.hpp"
#include "loop_model.hpp"
#include "params.hpp"

namespace bident {

// Lock

struct LockTrace {
    std::vector<double> time;                    // rising ref edges
    std::vector<std::optional<double>> error;    // t_fb - t_ref, nothing without fb
    std::vector<double> frequency_error;         // ring over N fref, less 1
    double final_vi = 0.0;
    bool final_locked = false;
};

struct LockLimits {
    double frequency = 100e-6;
    double settle = 5e-12;
    double static_error = 15e-12;
    double window_low = 0.2;
    double window_high = 0.5;
    int final_edges = 20;     // edges averaged for the final phase error
};

struct LockResult {
    bool locked = false;
    double time = 0.0;         // first ref edge from which every later one is settled
    double static_error = 0.0;
    std::string reason;        // why it does not count, when not locked
};

LockResult lock_time(const LockTrace& trace, const LockLimits& limits);

// Mean ring frequency over target, less 1, in each interval between consecutive samples
// of time and ring cycles, and the largest of them over intervals from to to - 1
std::vector<double> interval_frequency_errors(const std::vector<double>& time,
                                              const std::vector<double>& cycles, double target);
double peak_frequency_error(const std::vector<double>& time, const std::vector<double>& cycles,
                            std::size_t from, std::size_t to, double target);
LockTrace lock_trace(const LoopModel& model);

// Cold start with the logic on channel m, run to stop. A trim table given is
// written into TRIM[b] after reset. A start delay holds the reference back at 51 ns,
// while hold is still high, so that fb meets the search windows at another phase.
LoopModel cold_start_model(const Params& params, int m, double stop, std::vector<int> trims = {},
                           double start_delay = 0.0);
LockResult cold_start_lock(const Params& params, int m, double stop,
                           std::vector<int> trims = {}, double start_delay = 0.0);

// Start delays of a phase sweep: count steps over span. The ring runs free in band 8
// during the start, so the phase of fb in the search windows repeats only after some
// 5 ns of delay, not after one reference period.
struct StartPhases {
    int count = 96;
    double span = 8e-9;
    double delay(int k) const { return span * k / count; }
};

// One channel's cold start from every start phase
struct PhaseSweep {
    LockResult worst;            // longest lock; a start without lock counts as stop
    LockResult undelayed;        // the first start, with no delay
    double worst_delay = 0.0;
    int unlocked = 0;
    std::vector<int> closed;     // band where the loop first closed, per start
    std::vector<double> times;   // lock time per start, stop where there was none
};
PhaseSweep start_phase_sweep(const Params& params, int m, double stop,
                             const StartPhases& phases = {}, std::vector<int> trims = {});

// Acquisition after the loop first closes. Interval j runs from sample j to j + 1
// with the codes of sample j + 1, which are those that edge j set.
struct Acquisition {
    std::size_t close = 0;              // first interval with hold low
    std::optional<std::size_t> lock;    // first interval after it with locked high
    int band_closed = 0;
    int band_final = 0;
    int band_steps = 0;                 // band changes from the close on
    int lock_rises = 0;
    double peak = 0.0;                  // largest ring over channel, less 1, while locked is low
    double peak_locked = 0.0;           // the same from the lock rise to the end
};
Acquisition acquisition(const std::vector<RefSample>& samples, double channel);

// Worst channel: the longest lock, a channel without lock counting as stop
struct LockSummary {
    double worst_time = 0.0;
    int worst_index = -1;
    bool all_locked = true;
};
LockSummary worst_lock(const std::vector<LockResult>& results, double stop);

// Closed-loop response

struct Response {
    double bandwidth = 0.0;  // Hz, -3 dB of fb phase over ref phase
    double peaking_db = 0.0;
    double peak_frequency = 0.0;
};

// -3 dB point and peak of a gain curve known at any frequency, searched on a
// log grid from low to high and refined by bisection
Response closed_loop_response(const std::function<double(double)>& gain, double low,
                              double high, int points = 48);

// |fb phase / ref phase| of the event-driven model at one modulation frequency
double modulation_gain(const Params& params, const Codes& codes, double vi, double frequency,
                       double amplitude = 1e-12);
Response model_response(const Params& params, const Codes& codes, double vi);

// Terms of the loop equation at band, trim, m and vi, and its open loop L
LoopTerms loop_terms(const Params& params, const Codes& codes, double vi);
std::complex<double> formula_loop(const Params& params, const Codes& codes, double vi,
                                  double frequency);

// |L / (1 + L)| of the loop equation and its response
double formula_gain(const Params& params, const Codes& codes, double vi, double frequency);
Response formula_response(const Params& params, const Codes& codes, double vi);

struct CaseFigures {
    double bandwidth = 0.0;
    double peaking_db = 0.0;
    double formula_bandwidth = 0.0;
};

struct BandwidthSummary {
    double bandwidth_min = 0.0;
    double bandwidth_max = 0.0;
    double peaking_db = 0.0;
    double formula_min = 0.0;
    double formula_max = 0.0;
    double formula_difference = 0.0;   // largest |formula - model| / model
};
BandwidthSummary summarize(const std::vector<CaseFigures>& cases);

// vi at which a band runs at frequency with the loop open, or nothing when
// the window does not hold it
std::optional<double> channel_vi(const Params& params, int band, double frequency);

// Settled state of a preset loop

struct SettledState {
    double vi = 0.0;
    double offset = 0.0;          // mean t_fb - t_ref, positive when fb lags
    double prop_charge = 0.0;     // proportional pump's net charge per cycle there
    double spur_dbc = 0.0;
    double time = 0.0;            // run length at which it counted as settled
};

// Offset at which the integral pump nets no charge, -Q / Ii
double static_offset_formula(const Params& params, const Codes& codes, double vi);

// Reference sideband of the sawtooth that a net charge q per cycle into vr
// makes, at the supply pole of band and vi
double spur_dbc(const Params& params, const Codes& codes, double vi, double charge);

// Runs the preset loop from vi until the mean phase error and vi stop moving
SettledState settle(const Params& params, const Codes& codes, double vi, double limit = 100e-6);

// Agreement with a transistor run

struct Series {
    std::vector<double> time;    // s
    std::vector<double> error;   // s
    std::vector<double> vi;      // V
};

// Rows of t_ns error_ps vi_v after a header line
Series read_series(const std::string& path);

struct Agreement {
    double t50_pct = 0.0;
    double t10_pct = 0.0;
    double edge_pct = 0.0;
    double vi_pct = 0.0;
    double worst_pct = 0.0;
};

Agreement compare_series(const Series& transistors, const Series& model, double step);

// The model from the transistor run's preset and first-edge state, sampled on
// the same ref edges
Series model_series(const Params& params, const Codes& codes, const Series& transistors);

}  // namespace bident
