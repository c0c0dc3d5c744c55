// Jitter budget: measured noise sources shaped by the loop equation
#pragma once

#include <string>
#include <vector>

#include "loop_equation.hpp"

namespace bident {

enum class SourceKind { input, ring, vr, ci, output };

SourceKind source_kind(const std::string& name);
std::string kind_name(SourceKind kind);

// One source as measured: a one-sided PSD at rising frequencies, rad^2/Hz for
// input, ring and output, A^2/Hz for vr and ci
struct NoiseSource {
    std::string name;
    SourceKind kind = SourceKind::input;
    std::vector<double> freq;
    std::vector<double> psd;

    // Log-log between points. A segment with a zero end is linear in log f.
    double density(double frequency) const;
};

// SOURCES.csv (source,kind,freq_hz,psd), sources in the order of the file
std::vector<NoiseSource> read_sources_file(const std::string& path);

// |transfer|^2 from a source of the kind to the output phase at f0
double output_gain(const LoopTerms& terms, SourceKind kind, double frequency);

// |L / (1 + L)|, its -3 dB point, peak and the crossover |L| = 1
struct LoopResponse {
    double crossover = 0.0;  // Hz
    double bandwidth = 0.0;  // Hz
    double peaking_db = 0.0;
};
LoopResponse loop_response(const LoopTerms& terms, int points_per_decade);

struct JitterOptions {
    double f0 = 0.0;
    double fmin = 1e5;
    double fmax = 125e6;
    int points_per_decade = 50;
};

struct JitterBudget {
    std::vector<double> freq;                  // the integration grid
    std::vector<std::vector<double>> output;   // per source, S_out on the grid (rad^2/Hz at f0)
    std::vector<double> jitter;                // per source, s rms
    double total = 0.0;                        // rss of every source, s rms
    LoopResponse response;
};

// Throws std::runtime_error on a non-positive loop term or a source that does
// not cover fmin to fmax
JitterBudget jitter_budget(const LoopTerms& terms, const std::vector<NoiseSource>& sources,
                           const JitterOptions& options);

void write_budget_file(const std::string& path, const std::vector<NoiseSource>& sources,
                       const JitterBudget& budget);

}  // namespace bident
