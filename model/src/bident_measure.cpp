// bident-measure: figures from ngspice waveform tables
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
    "                      [--clk COL] [--supply COL] [--window CYCLES]\n";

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

int run_loop(const std::vector<std::string>& args)
{
    if (args.empty())
        throw UsageError("loop needs a FILE");
    const std::string path = args[0];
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
        } else {
            throw UsageError("unknown option " + option);
        }
    }
    if (!have_vdd || !have_fref)
        throw UsageError("--vdd and --fref are required");

    const bident::Table table = bident::read_table_file(path);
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

}  // namespace

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty() || args[0] != "loop")
            throw UsageError("the only command is loop");
        return run_loop(std::vector<std::string>(args.begin() + 1, args.end()));
    } catch (const UsageError& error) {
        std::cerr << "bident-measure: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "bident-measure: " << error.what() << "\n";
        return 1;
    }
}
