// Known answers for the ISF extraction, the kick runs and the noise combination
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "checks.hpp"
#include "isf.hpp"
#include "isf_kick.hpp"
#include "waveform.hpp"

using namespace bident;
using namespace checks;
namespace fs = std::filesystem;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string cases;
fs::path workdir;

// Ideal harmonic oscillator v = offset + A cos(theta) on a capacitance. A kick
// of charge q adds q/C to v at once and leaves dv/dt alone, and the amplitude
// then relaxes back to A while the new phase stays.
struct Sinusoid {
    double amplitude = 0.3;
    double offset = 0.35;
    double frequency = 5e9;
    double capacitance = 1e-15;
    double charge = 0.005 * 0.3 * 1e-15;
    double start_phase = 0.3;
    double relax_cycles = 0.5;
    double width = 1e-12;
    int kicks = 32;
    int spacing = 6;
    int settle = 5;
    int samples_per_cycle = 500;
};

struct SinusoidFiles {
    fs::path reference;
    fs::path kicked;
    fs::path times;
    std::vector<double> centres;
};

SinusoidFiles write_sinusoid(const Sinusoid& s, const fs::path& folder)
{
    fs::create_directories(folder);
    const double period = 1.0 / s.frequency;
    const double omega = 2.0 * pi * s.frequency;
    const double relax = s.relax_cycles * period;
    const int cycles = s.settle + (s.kicks + 1) * s.spacing + 2;

    // Kick k at phase (k + 0.5) / kicks after the rising crossing (cos phase
    // 3 pi / 2) of cycle settle + k * spacing
    SinusoidFiles files{folder / "isf_sine_reference.txt", folder / "isf_sine_kicked.txt",
                        folder / "isf_sine_kicks.txt", {}};
    for (int k = 0; k < s.kicks; ++k) {
        const double cycle = s.settle + static_cast<double>(k) * s.spacing;
        const double rise = (1.5 * pi + 2.0 * pi * cycle - s.start_phase) / omega;
        files.centres.push_back(rise + (k + 0.5) / s.kicks * period);
    }

    // Time grid, with the pulse ends on it so the step reads exactly
    std::vector<double> grid;
    const double step = period / s.samples_per_cycle;
    const int points = cycles * s.samples_per_cycle;
    for (int i = 0; i <= points; ++i)
        grid.push_back(i * step);
    for (double centre : files.centres) {
        grid.push_back(centre - s.width / 2.0);
        grid.push_back(centre + s.width / 2.0);
    }
    std::sort(grid.begin(), grid.end());
    std::vector<double> spaced;
    for (double t : grid)
        if (spaced.empty() || t > spaced.back() + 1e-3 * step)
            spaced.push_back(t);
    grid.swap(spaced);

    // kicked state: phase and amplitude after the latest kick
    double phase = s.start_phase;
    double amplitude = s.amplitude;
    double since = 0.0;
    std::size_t applied = 0;
    auto state_at = [&](double t) {
        while (applied < files.centres.size() && files.centres[applied] <= t) {
            const double tk = files.centres[applied];
            const double theta = omega * tk + phase;
            const double a = s.amplitude + (amplitude - s.amplitude) * std::exp(-(tk - since) / relax);
            const double v = a * std::cos(theta) + s.charge / s.capacitance;
            const double y = -a * std::sin(theta);
            const double new_theta = std::atan2(-y, v);
            amplitude = std::hypot(v, y);
            phase = new_theta - omega * tk;
            since = tk;
            ++applied;
        }
        const double a = s.amplitude + (amplitude - s.amplitude) * std::exp(-(t - since) / relax);
        return s.offset + a * std::cos(omega * t + phase);
    };

    std::ofstream reference(files.reference);
    std::ofstream kicked(files.kicked);
    reference << "time v(x)\n";
    kicked << "time v(x)\n";
    char line[128];
    for (double t : grid) {
        std::snprintf(line, sizeof line, "%.15e %.15e\n", t,
                      s.offset + s.amplitude * std::cos(omega * t + s.start_phase));
        reference << line;
        std::snprintf(line, sizeof line, "%.15e %.15e\n", t, state_at(t));
        kicked << line;
    }
    std::ofstream times(files.times);
    for (double t : files.centres) {
        std::snprintf(line, sizeof line, "%.15e\n", t);
        times << line;
    }
    if (!reference || !kicked || !times)
        throw std::runtime_error("cannot write the synthesized waveforms in " + folder.string());
    return files;
}

// Gamma must come back as the textbook -sin of the cosine's phase, read with
// qmax = C A. The tool's theta starts at the rising crossing (cosine phase
// 3 pi / 2) and its qmax is C (max - min) = 2 C A, so it reads 2 cos(theta).
void test_sinusoid()
{
    const Sinusoid s;
    const SinusoidFiles files = write_sinusoid(s, workdir / "sinusoid");
    ExtractOptions options;
    options.node = "x";
    options.charge = s.charge;
    options.width = s.width;
    const NodeIsf isf = extract_isf(read_table_file(files.reference.string()),
                                    read_table_file(files.kicked.string()),
                                    read_kick_times(files.times.string()), options);

    check(isf.kicks.size() == static_cast<std::size_t>(s.kicks), "one sample a kick");
    check_near(isf.period, 1.0 / s.frequency, 1e-16, "period_s");
    check_near(isf.swing, 2.0 * s.amplitude, 1e-4, "swing_v");
    check_near(isf.c_node / s.capacitance, 1.0, 0.01, "c_node / C");

    double square = 0.0;
    double worst = 0.0;
    for (const KickMeasure& kick : isf.kicks) {
        const double textbook = kick.gamma * s.amplitude / isf.swing;
        const double error = textbook - (-std::sin(kick.theta - pi / 2.0));
        square += error * error;
        worst = std::max(worst, std::abs(error));
    }
    const double rms_error = std::sqrt(square / isf.kicks.size());
    std::printf("     worst error %.4f\n", worst);
    check_near(rms_error, 0.0, 0.02, "rms error of Gamma against -sin(theta) over 32 kicks");
    check_near(isf.gamma_rms, std::sqrt(2.0), 0.03, "gamma_rms (2 cos theta)");
    check_near(isf.gamma_dc, 0.0, 0.02, "gamma_dc");
    for (const KickMeasure& kick : isf.kicks)
        if (std::abs(kick.gamma_per_qmax * isf.qmax - kick.gamma) > 1e-9 * std::abs(kick.gamma) + 1e-12) {
            check(false, "gamma = gamma_per_qmax * qmax");
            break;
        }
}

// Kicks of 1, 2 and 4 times a base charge on the behavioural ring in ngspice.
// The least-squares ratio of their shifts must be 2 and 4 within 5 %.
void test_charge_linear()
{
    const double base = 2e-17;
    std::map<int, std::vector<double>> shifts;
    for (int multiple : {1, 2, 4}) {
        KickOptions options;
        options.deck = cases + "/isf_ring.sp";
        options.nodes = {"a"};
        options.period = 345e-12;
        options.charge = multiple * base;
        options.kicks = 8;
        options.settle_cycles = 10;
        options.workdir = (workdir / ("linear_" + std::to_string(multiple))).string();
        const KickRun run = run_kicks(options);
        for (const KickMeasure& kick : run.nodes.front().kicks)
            shifts[multiple].push_back(kick.delta_phi);
    }
    for (int multiple : {2, 4}) {
        double cross = 0.0;
        double square = 0.0;
        for (std::size_t k = 0; k < shifts[1].size(); ++k) {
            cross += shifts[multiple][k] * shifts[1][k];
            square += shifts[1][k] * shifts[1][k];
        }
        check(square > 0.0, "the base kicks shift the phase");
        check_near(cross / square / multiple, 1.0, 0.05,
                   "shift at " + std::to_string(multiple) + "x over " + std::to_string(multiple) +
                       " times the base shift");
    }
}

void test_shift()
{
    check_near(edge_shift_s(1e-12, 1e-15, 0.5, 5e9) * 1e15, 15.9155, 0.001, "edge shift in fs");
    check_near(phase_shift_rad(1e-12, 1e-15, 0.5), 5e-4, 1e-12, "phase shift in rad");
    check_throws([] { edge_shift_s(0.0, 1e-15, 0.5, 5e9); }, "zero qmax");
}

void test_bad_inputs()
{
    const fs::path folder = workdir / "bad";
    fs::create_directories(folder);
    const Sinusoid s;
    const SinusoidFiles files = write_sinusoid(s, workdir / "sinusoid_bad");
    const Table reference = read_table_file(files.reference.string());
    const std::vector<double> times = read_kick_times(files.times.string());
    ExtractOptions options;
    options.node = "x";
    options.charge = s.charge;
    options.width = s.width;

    write_file(folder / "garbled.txt", "time v(x)\n0 0.1\n1e-12 abc\n");
    write_file(folder / "short.txt", "time v(x)\n0 0.1\n1e-12\n");
    write_file(folder / "backwards.txt", "time v(x)\n0 0.1\n2e-12 0.2\n1e-12 0.3\n");
    check_throws([&] { read_table_file((folder / "garbled.txt").string()); }, "non-numeric row");
    check_throws([&] { read_table_file((folder / "short.txt").string()); }, "short row");
    check_throws([&] { read_table_file((folder / "backwards.txt").string()); }, "time going backwards");

    // one and a half cycles of the sinusoid: too few edges
    std::string few = "time v(x)\n";
    for (int i = 0; i <= 300; ++i) {
        const double t = i * 1e-12;
        char line[64];
        std::snprintf(line, sizeof line, "%.6e %.6f\n", t, 0.35 + 0.3 * std::cos(2 * pi * 5e9 * t));
        few += line;
    }
    write_file(folder / "few.txt", few);
    const Table short_record = read_table_file((folder / "few.txt").string());
    check_throws([&] { extract_isf(short_record, short_record, {1e-10}, options); }, "too few edges");
    check_throws([&] { extract_isf(reference, short_record, times, options); }, "kicked record too short");
    check_throws([&] {
        ExtractOptions other = options;
        other.node = "y";
        extract_isf(reference, reference, times, other);
    }, "missing column");
    check_throws([&] { extract_isf(reference, reference, {times[1], times[0]}, options); },
                 "kick times out of order");

    // Kicks closer than the settling allows
    check_throws([&] { extract_isf(reference, reference, {times[0], times[0] + 1e-10}, options); },
                 "kicks too close");

    write_file(folder / "times.txt", "1e-9\nnot-a-time\n");
    check_throws([&] { read_kick_times((folder / "times.txt").string()); }, "garbled kick times");
    write_file(folder / "spectra.csv", "node,theta_rad,freq_hz,s_a2_per_hz\na,0,1e6,1e-24\na,0,x,1e-24\n");
    check_throws([&] { read_spectra_file((folder / "spectra.csv").string()); }, "garbled spectrum");
    write_file(folder / "spectra_short.csv", "node,theta_rad,freq_hz,s_a2_per_hz\na,0,1e6\n");
    check_throws([&] { read_spectra_file((folder / "spectra_short.csv").string()); }, "short spectrum row");
    write_file(folder / "isf.csv", "node,theta_rad,gamma\na,0,1\n");
    check_throws([&] { read_isf_file((folder / "isf.csv").string()); }, "ISF without gamma_per_qmax");
    check_throws([&] { read_isf_file((folder / "no_such.csv").string()); }, "missing ISF file");

    const std::vector<IsfSample> isf{{"a", 0.0, 1.0, 1e15}};
    check_throws([&] { combine_noise(isf, {{"b", 0.0, 1e6, 1e-24}, {"b", 0.0, 1e7, 1e-24}}); },
                 "spectra of a node without ISF");
    check_throws([&] { combine_noise(isf, {{"a", 0.0, 1e6, 1e-24}}); }, "spectrum of one frequency");

    // the ring deck must hold no analysis
    write_file(folder / "deck.sp", "* deck\nr1 a 0 1k\n.tran 1p 1n\n");
    KickOptions kick;
    kick.deck = (folder / "deck.sp").string();
    kick.nodes = {"a"};
    kick.period = 1e-10;
    kick.charge = 1e-17;
    kick.kicks = 4;
    kick.workdir = (folder / "kick").string();
    check_throws([&] { run_kicks(kick); }, "deck with a .tran");
    kick.deck = cases + "/isf_ring.sp";
    kick.ngspice = (folder / "no_ngspice").string();
    check_throws([&] { run_kicks(kick); }, "ngspice missing");
}

std::vector<SpectrumSample> sweep(const std::string& node, double theta, double white, double flicker)
{
    std::vector<SpectrumSample> samples;
    for (double f = 1e3; f <= 1.01e9; f *= 10.0)
        samples.push_back({node, theta, f, white + flicker / f});
    return samples;
}

// Constant Gamma and a white spectrum: L = (Gamma/qmax)^2 S / (2 (2 pi f)^2)
void test_noise_white()
{
    const double g = 5e14;
    const double white = 1e-24;
    std::vector<IsfSample> isf;
    for (int k = 0; k < 8; ++k)
        isf.push_back({"a", 2 * pi * (k + 0.5) / 8, 0.5, g});
    const PhaseNoise noise = combine_noise(isf, sweep("a", 0.0, white, 0.0));
    for (double f : {1e6, 1e7}) {
        const double expected = 10 * std::log10(g * g * white / (2 * std::pow(2 * pi * f, 2)));
        check_near(noise.l_dbc(f), expected, 0.01, "L at " + std::to_string(f) + " Hz");
    }
    check(noise.flicker_dbc(1e6) <= -299.0, "no flicker part");
}

// Constant Gamma with flicker: L = (Gamma/qmax)^2 b / f / (2 (2 pi f)^2)
void test_noise_flicker()
{
    const double g = 5e14;
    const double white = 1e-24;
    const double flicker = 1e-24 * 1e7;  // corner at 10 MHz
    std::vector<IsfSample> isf;
    for (int k = 0; k < 8; ++k)
        isf.push_back({"a", 2 * pi * k / 8, 0.5, g});
    std::vector<SpectrumSample> spectra;
    for (int k = 0; k < 4; ++k)
        for (const SpectrumSample& sample : sweep("a", 2 * pi * k / 4, white, flicker))
            spectra.push_back(sample);
    const PhaseNoise noise = combine_noise(isf, spectra);
    const double f = 1e6;
    const double expected_flicker = g * g * flicker / f / (2 * std::pow(2 * pi * f, 2));
    const double expected_white = g * g * white / (2 * std::pow(2 * pi * f, 2));
    check_near(noise.flicker_dbc(f), 10 * std::log10(expected_flicker), 0.01, "flicker part at 1 MHz");
    check_near(noise.white_dbc(f), 10 * std::log10(expected_white), 0.01, "white part at 1 MHz");
    check_near(noise.l_dbc(f), 10 * std::log10(expected_white + expected_flicker), 0.01, "L at 1 MHz");
}

// Gamma = g cos(theta) with a white density (1 + cos theta) S0 and a flicker
// coefficient (1 + cos theta)^2 b0: the white term averages to g^2 S0 / 2 and
// the flicker term's effective DC Gamma to g / 2.
void test_noise_cyclostationary()
{
    const double g = 5e14;
    const double s0 = 1e-24;
    const double b0 = 1e-17;
    const int phases = 64;
    std::vector<IsfSample> isf;
    std::vector<SpectrumSample> spectra;
    for (int k = 0; k < phases; ++k) {
        const double theta = 2 * pi * k / phases;
        isf.push_back({"a", theta, 0.0, g * std::cos(theta)});
        const double alpha = 1.0 + std::cos(theta);
        for (const SpectrumSample& sample : sweep("a", theta, alpha * s0, alpha * alpha * b0))
            spectra.push_back(sample);
    }
    const PhaseNoise noise = combine_noise(isf, spectra);
    const double f = 1e6;
    const double denominator = 2 * std::pow(2 * pi * f, 2);
    check_near(noise.white_dbc(f), 10 * std::log10(g * g * s0 / 2 / denominator), 0.02, "white part");
    check_near(noise.flicker_dbc(f), 10 * std::log10(g * g / 4 * b0 / f / denominator), 0.02, "flicker part");
}

void test_spectrum_fit()
{
    std::vector<double> freq;
    std::vector<double> density;
    for (double f = 1e4; f <= 1e9; f *= 3.0) {
        freq.push_back(f);
        density.push_back(2e-24 + 3e-17 / f);
    }
    const SpectrumFit fit = fit_spectrum(freq, density);
    check_near(fit.white / 2e-24, 1.0, 1e-6, "white floor");
    check_near(fit.flicker / 3e-17, 1.0, 1e-6, "flicker coefficient");
    const SpectrumFit flat = fit_spectrum({1e6, 1e8}, {1e-24, 1e-24});
    check_near(flat.white / 1e-24, 1.0, 1e-9, "flat spectrum");
    check_near(flat.flicker, 0.0, 1e-40, "flat spectrum has no flicker");
}

void test_cycle_stats()
{
    std::vector<double> theta;
    std::vector<double> value;
    for (int k = 0; k < 64; ++k) {
        theta.push_back(2 * pi * (k + 0.5) / 64);
        value.push_back(1.0 + std::cos(theta.back()));
    }
    const CycleStats stats = cycle_stats(theta, value);
    check_near(stats.mean, 1.0, 1e-9, "mean of 1 + cos");
    check_near(stats.rms, std::sqrt(1.5), 1e-3, "rms of 1 + cos");
    check_near(periodic_interpolate(theta, value, 0.0), 1.0 + std::cos(pi / 64), 1e-12,
               "wrapped interpolation at 0");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, std::function<void()>> tests{
        {"sinusoid", test_sinusoid},
        {"charge_linear", test_charge_linear},
        {"shift", test_shift},
        {"bad_inputs", test_bad_inputs},
        {"noise_white", test_noise_white},
        {"noise_flicker", test_noise_flicker},
        {"noise_cyclostationary", test_noise_cyclostationary},
        {"spectrum_fit", test_spectrum_fit},
        {"cycle_stats", test_cycle_stats},
    };

    // write_sinusoid DIR leaves the synthesized files for the CLI tests
    if (argc == 3 && std::string(argv[1]) == "write_sinusoid") {
        try {
            write_sinusoid(Sinusoid(), argv[2]);
            return 0;
        } catch (const std::exception& error) {
            std::printf("FAIL %s\n", error.what());
            return 1;
        }
    }
    if (argc != 4 || tests.count(argv[3]) == 0) {
        std::printf("usage: test_isf CASES WORKDIR NAME | test_isf write_sinusoid DIR\n");
        return 2;
    }
    cases = argv[1];
    workdir = argv[2];
    try {
        fs::create_directories(workdir);
        tests.at(argv[3])();
    } catch (const std::exception& error) {
        std::printf("FAIL %s\n", error.what());
        return 1;
    }
    return failures == 0 ? 0 : 1;
}
