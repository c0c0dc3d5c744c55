// Known answers for the loop-shaped jitter budget
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "checks.hpp"
#include "jitter.hpp"

using namespace bident;
using namespace checks;
namespace fs = std::filesystem;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double f0 = 7e9;
constexpr double fmin = 1e5;
constexpr double fmax = 125e6;

fs::path workdir;

// KI 2 THz/A, N = 28, gvi 100 uA/V and CI 10 pF, with Ip and Ii set for the
// crossover KI Ip / (2 pi N) and the zero wz / 2 pi
LoopTerms loop(double crossover, double zero, double tau_r)
{
    LoopTerms terms;
    terms.ki = 2e12;
    terms.n = 28.0;
    terms.gvi = 100e-6;
    terms.ci = 10e-12;
    terms.ip = 2.0 * pi * crossover * terms.n / terms.ki;
    terms.ii = 2.0 * pi * zero * terms.ci * terms.ip / terms.gvi;
    terms.tau_r = tau_r;
    return terms;
}

// s0 f^slope from 10 kHz to 1 GHz, which log-log interpolation holds exactly
NoiseSource power_law(const std::string& name, SourceKind kind, double s0, double slope)
{
    return {name, kind, {1e4, 1e9}, {s0 * std::pow(1e4, slope), s0 * std::pow(1e9, slope)}};
}

double to_jitter(double variance)
{
    return std::sqrt(variance) / (2.0 * pi * f0);
}

JitterBudget budget_of(const LoopTerms& terms, const std::vector<NoiseSource>& sources, int per_decade = 50)
{
    JitterOptions options;
    options.f0 = f0;
    options.points_per_decade = per_decade;
    return jitter_budget(terms, sources, options);
}

// A loop so wide that H = 1 over the sweep passes N^2 S
void test_input_wide()
{
    const double s0 = 1e-14;
    const LoopTerms terms = loop(1e13, 1e-3, 1e-18);
    const JitterBudget budget = budget_of(terms, {power_law("ref", SourceKind::input, s0, 0.0)});
    const double expected = terms.n * to_jitter(s0 * (fmax - fmin));
    check_near(budget.jitter[0] / expected, 1.0, 5e-4, "input source over N sqrt(S0 (fmax - fmin)) / (2 pi f0)");
    check_near(budget.total / expected, 1.0, 5e-4, "rj of one source");
    check_near(output_gain(terms, SourceKind::input, 1e6) / (terms.n * terms.n), 1.0, 1e-9,
               "input gain over N^2 at 1 MHz");
}

// With L << 1 the ring passes unchanged: S0 / f^2 integrates to S0 (1/fmin - 1/fmax)
void test_ring_open()
{
    const double s0 = 200.0;
    const LoopTerms terms = loop(1.0, 1e-3, 1e-12);
    const JitterBudget budget = budget_of(terms, {power_law("ring", SourceKind::ring, s0, -2.0)});
    const double expected = to_jitter(s0 * (1.0 / fmin - 1.0 / fmax));
    check_near(budget.jitter[0] / expected, 1.0, 5e-4, "ring source over sqrt(S0 (1/fmin - 1/fmax)) / (2 pi f0)");
    check_near(output_gain(terms, SourceKind::ring, 1e6), 1.0, 1e-5, "ring gain at 1 MHz");
}

// Current into vr with L << 1 and tauR = 0: KI^2 S0 (1/fmin - 1/fmax)
void test_vr_open()
{
    const double s0 = 1e-20;
    const LoopTerms terms = loop(1.0, 1e-3, 0.0);
    const JitterBudget budget = budget_of(terms, {power_law("bias", SourceKind::vr, s0, 0.0)});
    const double expected = to_jitter(terms.ki * terms.ki * s0 * (1.0 / fmin - 1.0 / fmax));
    check_near(budget.jitter[0] / expected, 1.0, 5e-4, "vr source over KI sqrt(S0 (1/fmin - 1/fmax)) / (2 pi f0)");

    // the supply pole at 1/(2 pi tauR) = 10 MHz halves the phase PSD there
    const LoopTerms pole = loop(1.0, 1e-3, 1.0 / (2.0 * pi * 10e6));
    check_near(output_gain(pole, SourceKind::vr, 10e6) / output_gain(terms, SourceKind::vr, 10e6), 0.5, 1e-6,
               "vr gain at the supply pole over the gain without it");
}

// Without zero and pole, H = wc / (s + wc): -3 dB at the crossover
void test_bw_first_order()
{
    const LoopTerms terms = loop(6.5e6, 1e-3, 1e-15);
    const LoopResponse response = loop_response(terms, 50);
    const double crossover = terms.ki * terms.ip / (2.0 * pi * terms.n);
    check_near(response.crossover / crossover, 1.0, 1e-6, "crossover over KI Ip / (2 pi N)");
    check_near(response.bandwidth / crossover, 1.0, 0.01, "first-order bandwidth over the crossover");
    check_near(response.peaking_db, 0.0, 1e-3, "first-order peaking");
}

// Type II without pole: wn^2 = wc wz, 2 zeta wn = wc, and the textbook -3 dB
// point, peak and crossover
void test_bw_type2()
{
    const double fc = 6.5e6;
    const double fz = 0.6e6;
    const LoopTerms terms = loop(fc, fz, 0.0);
    const LoopResponse response = loop_response(terms, 50);

    const double wc = 2.0 * pi * fc;
    const double wz = 2.0 * pi * fz;
    check_near(terms.wz() / wz, 1.0, 1e-12, "wz of the terms");
    const double wn = std::sqrt(wc * wz);
    const double zeta = wc / (2.0 * wn);
    const double a = 2.0 * zeta * zeta + 1.0;
    const double bandwidth = wn * std::sqrt(a + std::sqrt(a * a + 1.0)) / (2.0 * pi);
    check_near(response.bandwidth / bandwidth, 1.0, 1e-4, "type-II bandwidth over the wn form");

    const double x = (std::sqrt(1.0 + 8.0 * zeta * zeta) - 1.0) / (4.0 * zeta * zeta);
    const double peak = (1.0 + 4.0 * zeta * zeta * x) / ((1.0 - x) * (1.0 - x) + 4.0 * zeta * zeta * x);
    check_near(response.peaking_db, 10.0 * std::log10(peak), 1e-4, "type-II peaking");

    const double crossover = std::sqrt((wc * wc + std::sqrt(wc * wc * wc * wc + 4.0 * wc * wc * wz * wz)) / 2.0);
    check_near(response.crossover / (crossover / (2.0 * pi)), 1.0, 1e-9, "type-II crossover");
}

// The integral capacitor's current reaches vr through vi = i / (s CI) and gvi
void test_ci_vs_vr()
{
    const LoopTerms terms = loop(6.5e6, 0.6e6, 0.5e-9);
    const double f = 1e6;
    const double expected = std::pow(terms.gvi / (2.0 * pi * f * terms.ci), 2);
    check_near(output_gain(terms, SourceKind::ci, f) / output_gain(terms, SourceKind::vr, f) / expected, 1.0, 1e-12,
               "ci over vr gain at 1 MHz over (gvi / (2 pi f CI))^2");

    const JitterBudget budget = budget_of(
        terms, {power_law("pump", SourceKind::ci, 1e-22, 0.0), power_law("bias", SourceKind::vr, 1e-22, 0.0)});
    std::size_t k = 0;
    while (budget.freq[k] < 1e6)
        ++k;
    const double fk = budget.freq[k];
    check_near(budget.output[0][k] / budget.output[1][k] / std::pow(terms.gvi / (2.0 * pi * fk * terms.ci), 2), 1.0,
               1e-12, "ci over vr in the budget at " + std::to_string(fk) + " Hz");
}

// Two output sources pass unchanged and add as powers
void test_rss()
{
    const double s1 = 1e-16;
    const double s2 = 4e-16;
    const LoopTerms terms = loop(6.5e6, 0.6e6, 0.5e-9);
    const std::vector<NoiseSource> sources{power_law("buf", SourceKind::output, s1, 0.0),
                                           power_law("clk", SourceKind::output, s2, 0.0)};
    const JitterBudget budget = budget_of(terms, sources);
    check_near(budget.jitter[0] / to_jitter(s1 * (fmax - fmin)), 1.0, 5e-4, "first output source");
    check_near(budget.jitter[1] / to_jitter(s2 * (fmax - fmin)), 1.0, 5e-4, "second output source");
    check_near(budget.total / to_jitter((s1 + s2) * (fmax - fmin)), 1.0, 5e-4, "rss of the two");
    check_near(budget.total / std::hypot(budget.jitter[0], budget.jitter[1]), 1.0, 1e-12, "rj as rss");
    bool unchanged = true;
    for (double value : budget.output[0])
        unchanged = unchanged && std::abs(value / s1 - 1.0) < 1e-12;
    check(unchanged, "output source unchanged at every grid point");

    // the table in dBc/Hz, L = S / 2
    const fs::path path = workdir / "budget.csv";
    write_budget_file(path.string(), sources, budget);
    std::ifstream in(path);
    std::string header;
    std::string row;
    std::getline(in, header);
    std::getline(in, row);
    check(header == "freq_hz,buf,clk,total", "budget header: " + header);
    std::stringstream fields(row);
    std::vector<double> values;
    for (std::string field; std::getline(fields, field, ',');)
        values.push_back(std::stod(field));
    check(values.size() == 4, "four columns");
    if (values.size() == 4) {
        check_near(values[0], fmin, 1e-3, "first frequency");
        check_near(values[1], 10.0 * std::log10(s1 / 2.0), 1e-5, "buf in dBc/Hz");
        check_near(values[3], 10.0 * std::log10((s1 + s2) / 2.0), 1e-5, "total in dBc/Hz");
    }
}

// 50 points a decade against 1000 on a peaking loop with a source of every kind
void test_convergence()
{
    const LoopTerms terms = loop(6.5e6, 1.5e6, 0.5e-9);
    NoiseSource ring{"ring", SourceKind::ring, {1e4, 1e6, 1e9}, {1e-6, 1e-10, 1e-16}};
    NoiseSource bias{"bias", SourceKind::vr, {1e4, 1e6, 1e9}, {1e-20, 1e-22, 1e-22}};
    const std::vector<NoiseSource> sources{power_law("ref", SourceKind::input, 1e-15, 0.0), ring, bias,
                                           power_law("pump", SourceKind::ci, 1e-22, 0.0),
                                           power_law("buf", SourceKind::output, 1e-17, 0.0)};
    const JitterBudget fine = budget_of(terms, sources, 1000);
    for (int per_decade : {10, 50}) {
        const JitterBudget coarse = budget_of(terms, sources, per_decade);
        std::printf("     %d a decade: rj %.6f ps, 1000 a decade %.6f ps\n", per_decade, coarse.total * 1e12,
                    fine.total * 1e12);
        if (per_decade == 50) {
            check_near(coarse.total / fine.total, 1.0, 1e-4, "rj at 50 a decade over 1000 a decade");
            for (std::size_t k = 0; k < sources.size(); ++k)
                check_near(coarse.jitter[k] / fine.jitter[k], 1.0, 1e-4, sources[k].name + " at 50 a decade");
        }
    }
    check(fine.freq.size() == 3098, "1000 a decade from 100 kHz to 125 MHz is 3097 intervals");
}

void test_interpolation()
{
    const NoiseSource slope{"a", SourceKind::ring, {1e5, 1e7}, {1e-10, 1e-14}};
    check_near(slope.density(1e6) / 1e-12, 1.0, 1e-12, "log-log halfway");
    const NoiseSource rising{"b", SourceKind::ring, {1e5, 1e7}, {0.0, 2e-14}};
    check_near(rising.density(1e6) / 1e-14, 1.0, 1e-12, "a zero end is linear in log f");
    check_throws([&] { slope.density(2e7); }, "density beyond the points");

    // a zero source gives nothing and reads -300 dBc/Hz
    const std::vector<NoiseSource> sources{power_law("off", SourceKind::vr, 0.0, 0.0),
                                           power_law("buf", SourceKind::output, 1e-16, 0.0)};
    const JitterBudget budget = budget_of(loop(6.5e6, 0.6e6, 0.5e-9), sources);
    check(budget.jitter[0] == 0.0, "zero source contributes zero");
    check_near(budget.total / budget.jitter[1], 1.0, 1e-12, "rj is the other source");
    const fs::path path = workdir / "zero.csv";
    write_budget_file(path.string(), sources, budget);
    std::ifstream in(path);
    std::string line;
    std::getline(in, line);
    std::getline(in, line);
    check(line.find(",-300.000000,") != std::string::npos, "zero column reads -300: " + line);
}

void test_bad_inputs()
{
    const std::string header = "source,kind,freq_hz,psd\n";
    const auto read = [&](const std::string& name, const std::string& rows) {
        write_file(workdir / name, header + rows);
        return read_sources_file((workdir / name).string());
    };
    check_throws([&] { read("garbled.csv", "ref,input,1e4,1e-14\nref,input,1e9,abc\n"); }, "garbled PSD");
    check_throws([&] { read("short.csv", "ref,input,1e4,1e-14\nref,input,1e9\n"); }, "short row");
    check_throws([&] { read("kind.csv", "ref,inpt,1e4,1e-14\nref,inpt,1e9,1e-14\n"); }, "unknown kind");
    check_throws([&] { read("two_kinds.csv", "ref,input,1e4,1e-14\nref,ring,1e9,1e-14\n"); },
                 "source with two kinds");
    check_throws([&] { read("apart.csv", "ref,input,1e4,1e-14\nbuf,output,1e4,1e-16\nbuf,output,1e9,1e-16\n"
                                          "ref,input,1e9,1e-14\n"); },
                 "rows of a source apart");
    check_throws([&] { read("one.csv", "ref,input,1e4,1e-14\n"); }, "one point");
    check_throws([&] { read("falling.csv", "ref,input,1e9,1e-14\nref,input,1e4,1e-14\n"); }, "falling frequency");
    check_throws([&] { read("same.csv", "ref,input,1e4,1e-14\nref,input,1e4,1e-14\n"); }, "repeated frequency");
    check_throws([&] { read("negative.csv", "ref,input,1e4,-1e-14\nref,input,1e9,1e-14\n"); }, "negative PSD");
    check_throws([&] { read("name.csv", "ref-1,input,1e4,1e-14\nref-1,input,1e9,1e-14\n"); }, "name with a dash");
    check_throws([&] { read("total.csv", "total,input,1e4,1e-14\ntotal,input,1e9,1e-14\n"); }, "name total");
    check_throws([&] { read_sources_file((workdir / "no_such.csv").string()); }, "missing file");
    write_file(workdir / "columns.csv", "source,kind,freq_hz\nref,input,1e4\n");
    check_throws([&] { read_sources_file((workdir / "columns.csv").string()); }, "no psd column");
    check(read("good.csv", "# comment\nref,input,1e4,1e-14\nref,input,1e9,1e-14\n").size() == 1, "good file reads");

    const std::vector<NoiseSource> good{power_law("ref", SourceKind::input, 1e-14, 0.0)};
    LoopTerms terms = loop(6.5e6, 0.6e6, 0.5e-9);
    terms.ki = -2e12;
    check_throws([&] { budget_of(terms, good); }, "negative KI");
    terms = loop(6.5e6, 0.6e6, 0.5e-9);
    terms.ci = 0.0;
    check_throws([&] { budget_of(terms, good); }, "zero CI");
    terms = loop(6.5e6, 0.6e6, -1e-9);
    check_throws([&] { budget_of(terms, good); }, "negative tauR");
    const NoiseSource narrow{"ref", SourceKind::input, {2e5, 1e9}, {1e-14, 1e-14}};
    check_throws([&] { budget_of(loop(6.5e6, 0.6e6, 0.5e-9), {narrow}); }, "source starting above fmin");
    const NoiseSource low{"ref", SourceKind::input, {1e4, 100e6}, {1e-14, 1e-14}};
    check_throws([&] { budget_of(loop(6.5e6, 0.6e6, 0.5e-9), {low}); }, "source ending below fmax");
    check_throws([&] { budget_of(loop(6.5e6, 0.6e6, 0.5e-9), {}); }, "no source");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, std::function<void()>> tests{
        {"input_wide", test_input_wide},   {"ring_open", test_ring_open},
        {"vr_open", test_vr_open},         {"bw_first_order", test_bw_first_order},
        {"bw_type2", test_bw_type2},       {"ci_vs_vr", test_ci_vs_vr},
        {"rss", test_rss},                 {"convergence", test_convergence},
        {"interpolation", test_interpolation}, {"bad_inputs", test_bad_inputs},
    };
    if (argc != 3 || tests.count(argv[2]) == 0) {
        std::printf("usage: test_jitter WORKDIR NAME\n");
        return 2;
    }
    workdir = argv[1];
    try {
        fs::create_directories(workdir);
        tests.at(argv[2])();
    } catch (const std::exception& error) {
        std::printf("FAIL %s\n", error.what());
        return 1;
    }
    return failures == 0 ? 0 : 1;
}
