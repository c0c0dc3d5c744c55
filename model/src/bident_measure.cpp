// bident-measure: figures from ngspice waveform tables
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop_measure.hpp"
#include "waveform.hpp"

namespace {

const char* const usage =
    "usage: bident-measure loop FILE --vdd V --fref HZ [--ref COL] [--fb COL]\n"
    "                      [--clk COL] [--supply COL] [--window CYCLES]\n"
    "       bident-measure phase FILE --vdd V --fref HZ [--ref COL] [--fb COL] [--vi COL]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

double parse_double(const std::string& option, const std::string& text)
{
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size())
        throw UsageError(option + " needs a number, got '" + text + "'");
    return value;
}

int parse_int(const std::string& option, const std::string& text)
{
    std::size_t used = 0;
    int value = 0;
    try {
        value = std::stoi(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size())
        throw UsageError(option + " needs an integer, got '" + text + "'");
    return value;
}

void print(const char* name, double value)
{
    std::printf("%s = %.6g\n", name, value);
}

// Options shared by both commands; returns the options and the file
bident::LoopOptions parse_options(const std::vector<std::string>& args, const char* command,
                                  std::string* vi_column = nullptr)
{
    if (args.empty())
        throw UsageError(std::string(command) + " needs a FILE");
    bident::LoopOptions options;
    bool have_vdd = false;
    bool have_fref = false;

    for (std::size_t i = 1; i < args.size(); i += 2) {
        const std::string& option = args[i];
        if (i + 1 >= args.size())
            throw UsageError(option + " needs a value");
        const std::string& value = args[i + 1];
        if (option == "--vdd") {
            options.vdd = parse_double(option, value);
            have_vdd = true;
        } else if (option == "--fref") {
            options.fref = parse_double(option, value);
            have_fref = true;
        } else if (option == "--ref") {
            options.ref = value;
        } else if (option == "--fb") {
            options.fb = value;
        } else if (option == "--clk") {
            options.clk = value;
        } else if (option == "--supply") {
            options.supply = value;
        } else if (option == "--window") {
            options.window = parse_int(option, value);
        } else if (option == "--vi" && vi_column) {
            *vi_column = value;
        } else {
            throw UsageError("unknown option " + option);
        }
    }
    if (!have_vdd || !have_fref)
        throw UsageError("--vdd and --fref are required");
    return options;
}

int run_loop(const std::vector<std::string>& args)
{
    const bident::LoopOptions options = parse_options(args, "loop");
    const bident::Table table = bident::read_table_file(args[0]);
    const bident::LoopFigures figures = bident::measure_loop(table, options);

    // Every figure is computed before the first line is printed, so a failed
    // measure never leaves a partial set behind.
    print("step_ps", figures.step_ps);
    print("wander_ps", figures.wander_ps);
    print("static_offset_ps", std::abs(figures.phase_ps));
    print("phase_sign", figures.phase_ps < 0.0 ? -1.0 : 1.0);
    print("fout_ghz", figures.fout_ghz);
    print("spur_dbc", figures.spur_dbc);
    print("spur2_dbc", figures.spur2_dbc);
    print("power_mw", figures.power_mw);
    std::printf("edges_ref = %zu\nedges_fb = %zu\nedges_clk = %zu\n", figures.edges_ref,
                figures.edges_fb, figures.edges_clk);
    return 0;
}

// Linear interpolation of a column at time t
double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    const auto upper = std::lower_bound(time.begin(), time.end(), t);
    if (upper == time.begin())
        return value.front();
    if (upper == time.end())
        return value.back();
    const std::size_t k = upper - time.begin();
    const double share = (t - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

// Phase error at every ref edge, for plots and the model's agreement: time in
// ns, error in ps, and vi in V with --vi
int run_phase(const std::vector<std::string>& args)
{
    std::string vi_column;
    const bident::LoopOptions options = parse_options(args, "phase", &vi_column);
    const bident::Table table = bident::read_table_file(args[0]);
    const std::vector<double>* vi = vi_column.empty() ? nullptr : &table.column(vi_column);
    const double threshold = options.vdd / 2.0;
    const double hysteresis = 0.1 * options.vdd;
    const auto ref = bident::rising_edges(table.time(), table.column(options.ref), threshold,
                                          hysteresis);
    const auto fb = bident::rising_edges(table.time(), table.column(options.fb), threshold,
                                         hysteresis);
    const auto errors = bident::phase_errors(ref, fb, 1.0 / options.fref);
    std::vector<std::size_t> rows;
    for (std::size_t k = 0; k < ref.size(); ++k)
        if (errors[k])
            rows.push_back(k);
    if (rows.empty())
        throw std::runtime_error("no ref edge has an fb edge");
    std::printf(vi ? "t_ns error_ps vi_v\n" : "t_ns error_ps\n");
    for (std::size_t k : rows) {
        std::printf("%.6f %.4f", ref[k] * 1e9, *errors[k] * 1e12);
        if (vi)
            std::printf(" %.6f", value_at(table.time(), *vi, ref[k]));
        std::printf("\n");
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty() || (args[0] != "loop" && args[0] != "phase"))
            throw UsageError("the commands are loop and phase");
        const std::vector<std::string> rest(args.begin() + 1, args.end());
        return args[0] == "loop" ? run_loop(rest) : run_phase(rest);
    } catch (const UsageError& error) {
        std::cerr << "bident-measure: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "bident-measure: " << error.what() << "\n";
        return 1;
    }
}
