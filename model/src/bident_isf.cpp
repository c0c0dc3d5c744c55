// bident-isf: impulse sensitivity of the ring and its phase noise
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "isf.hpp"
#include "isf_kick.hpp"
#include "jitter.hpp"
#include "waveform.hpp"

namespace {

constexpr double pi = 3.14159265358979323846;

const char* const usage =
    "usage: bident-isf kick --deck FILE --nodes N1,N2,... --period S --charge C --kicks N\n"
    "                  --workdir DIR --out ISF.csv [--observe NODE] [--ngspice PATH]\n"
    "                  [--osdi FILE | --no-osdi] [--settle-cycles 20] [--spacing-cycles 6]\n"
    "                  [--steps-per-cycle 200] [--width 1e-12] [--jobs 1]\n"
    "       bident-isf extract --reference FILE --kicked FILE --times FILE --node NODE\n"
    "                  --charge C [--width 1e-12] [--observe NODE] [--out ISF.csv]\n"
    "                  [--detail FILE]\n"
    "       bident-isf noise --isf ISF.csv --spectra SPECTRA.csv --f0 HZ --out PN.csv\n"
    "                  [--fmin 1e5] [--fmax 125e6] [--points-per-decade 20]\n"
    "       bident-isf shift --qmax C --charge C --gamma G --f0 HZ\n"
    "       bident-isf jitter --f0 HZ --n N --ki HZ_PER_A --ip A --ii A --gvi A_PER_V --ci F --tau-r S\n"
    "                  --sources SOURCES.csv --out BUDGET.csv [--fmin 1e5] [--fmax 125e6]\n"
    "                  [--points-per-decade 50]\n"
    "\n"
    "kick     writes DIR/reference and DIR/kick_NODE (run.sp, .spiceinit, run.log, wave.txt,\n"
    "         kicks.txt, detail.csv), runs ngspice -b in each and writes ISF.csv\n"
    "         (node,theta_rad,gamma,gamma_per_qmax). The deck holds no .tran, .control or\n"
    "         .end, and its include paths must be absolute. The .spiceinit loads the kit's\n"
    "         OSDI model from $PDK_ROOT unless --osdi or --no-osdi says otherwise.\n"
    "extract  reads the kicked node's column v(NODE) from two wrdata tables, and the kick\n"
    "         centres (one time in s a line) from --times, as kick does.\n"
    "noise    prints L(f) figures and writes PN.csv (freq_hz,l_dbc_hz,white_dbc_hz,\n"
    "         flicker_dbc_hz) from the ISF and the spectra (node,theta_rad,freq_hz,s_a2_per_hz).\n"
    "shift    prints the edge advance of one kick, shift_rad and shift_s (positive is earlier).\n"
    "jitter   shapes every source of SOURCES.csv (source,kind,freq_hz,psd; kind input, ring,\n"
    "         vr, ci or output) by the loop equation, prints rj_ps, SOURCE_ps, bw_mhz,\n"
    "         peaking_db and crossover_mhz, and writes BUDGET.csv (freq_hz, L(f) in dBc/Hz\n"
    "         of every source, total).\n"
    "\n"
    "theta is 0 at the rising mid-swing edge of the kicked node (or --observe) on the\n"
    "reference run, and qmax = C_node * (max - min of the node on the reference run).\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& valued,
            const std::set<std::string>& flags)
    {
        for (std::size_t i = 0; i < args.size(); ++i) {
            const std::string& option = args[i];
            if (flags.count(option)) {
                flags_.insert(option);
            } else if (valued.count(option)) {
                if (i + 1 >= args.size())
                    throw UsageError(option + " needs a value");
                if (values_.count(option))
                    throw UsageError(option + " is given twice");
                values_[option] = args[++i];
            } else {
                throw UsageError("unknown option " + option);
            }
        }
    }

    bool has(const std::string& option) const { return values_.count(option) || flags_.count(option); }

    std::string text(const std::string& option) const
    {
        const auto found = values_.find(option);
        if (found == values_.end())
            throw UsageError(option + " is required");
        return found->second;
    }

    std::string text(const std::string& option, const std::string& fallback) const
    {
        return has(option) ? text(option) : fallback;
    }

    double number(const std::string& option) const
    {
        const std::string value = text(option);
        std::size_t used = 0;
        double result = 0.0;
        try {
            result = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || used != value.size() || !std::isfinite(result))
            throw UsageError(option + " needs a number, got '" + value + "'");
        return result;
    }

    double number(const std::string& option, double fallback) const
    {
        return has(option) ? number(option) : fallback;
    }

    int integer(const std::string& option, int fallback) const
    {
        if (!has(option))
            return fallback;
        const std::string value = text(option);
        std::size_t used = 0;
        int result = 0;
        try {
            result = std::stoi(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || used != value.size())
            throw UsageError(option + " needs an integer, got '" + value + "'");
        return result;
    }

private:
    std::map<std::string, std::string> values_;
    std::set<std::string> flags_;
};

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        if (!item.empty())
            items.push_back(item);
    return items;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

void print_nodes(double period, const std::vector<bident::NodeIsf>& nodes)
{
    for (const bident::NodeIsf& node : nodes)
        for (const std::string& warning : node.warnings)
            std::cerr << "bident-isf: warning: " << warning << "\n";
    print("period_s", period);
    for (const bident::NodeIsf& node : nodes) {
        print("qmax_c." + node.node, node.qmax);
        print("gamma_rms." + node.node, node.gamma_rms);
        print("gamma_dc." + node.node, node.gamma_dc);
        print("kicks." + node.node, static_cast<double>(node.kicks.size()));
        print("c_node_f." + node.node, node.c_node);
        print("swing_v." + node.node, node.swing);
    }
}

int run_kick(const std::vector<std::string>& args)
{
    const Options options(args,
                          {"--deck", "--nodes", "--period", "--charge", "--kicks", "--workdir", "--out",
                           "--observe", "--ngspice", "--osdi", "--settle-cycles", "--spacing-cycles",
                           "--steps-per-cycle", "--width", "--jobs"},
                          {"--no-osdi"});
    bident::KickOptions kick;
    kick.deck = options.text("--deck");
    kick.nodes = split_list(options.text("--nodes"));
    kick.period = options.number("--period");
    kick.charge = options.number("--charge");
    kick.kicks = options.integer("--kicks", 0);
    kick.workdir = options.text("--workdir");
    const std::string out = options.text("--out");
    kick.observe = options.text("--observe", "");
    kick.ngspice = options.text("--ngspice", "ngspice");
    kick.settle_cycles = options.integer("--settle-cycles", kick.settle_cycles);
    kick.spacing_cycles = options.integer("--spacing-cycles", kick.spacing_cycles);
    kick.steps_per_cycle = options.integer("--steps-per-cycle", kick.steps_per_cycle);
    kick.width = options.number("--width", kick.width);
    kick.jobs = options.integer("--jobs", kick.jobs);
    if (!options.has("--kicks"))
        throw UsageError("--kicks is required");
    if (kick.nodes.empty())
        throw UsageError("--nodes names no node");
    if (options.has("--osdi") && options.has("--no-osdi"))
        throw UsageError("--osdi and --no-osdi exclude each other");
    if (options.has("--no-osdi")) {
        kick.osdi.clear();
    } else if (options.has("--osdi")) {
        kick.osdi = options.text("--osdi");
    } else {
        kick.osdi = bident::default_osdi();
        if (kick.osdi.empty())
            throw UsageError("PDK_ROOT is not set; give --osdi FILE, or --no-osdi for a kit-free deck");
    }

    const bident::KickRun run = bident::run_kicks(kick);
    bident::write_isf_file(out, run.nodes);
    print_nodes(run.period, run.nodes);
    return 0;
}

int run_extract(const std::vector<std::string>& args)
{
    const Options options(args,
                          {"--reference", "--kicked", "--times", "--node", "--charge", "--width",
                           "--observe", "--out", "--detail"},
                          {});
    bident::ExtractOptions extract;
    extract.node = options.text("--node");
    extract.observe = options.text("--observe", "");
    extract.charge = options.number("--charge");
    extract.width = options.number("--width", 1e-12);
    const std::string reference_path = options.text("--reference");
    const std::string kicked_path = options.text("--kicked");
    const std::string times_path = options.text("--times");

    const bident::Table reference = bident::read_table_file(reference_path);
    const bident::Table kicked = bident::read_table_file(kicked_path);
    const std::vector<double> times = bident::read_kick_times(times_path);
    const bident::NodeIsf node = bident::extract_isf(reference, kicked, times, extract);
    if (options.has("--out"))
        bident::write_isf_file(options.text("--out"), {node});
    if (options.has("--detail"))
        bident::write_detail_file(options.text("--detail"), node);
    print_nodes(node.period, {node});
    return 0;
}

int run_noise(const std::vector<std::string>& args)
{
    const Options options(args,
                          {"--isf", "--spectra", "--f0", "--out", "--fmin", "--fmax", "--points-per-decade"},
                          {});
    const std::string isf_path = options.text("--isf");
    const std::string spectra_path = options.text("--spectra");
    const double f0 = options.number("--f0");
    const std::string out_path = options.text("--out");
    const double fmin = options.number("--fmin", 1e5);
    const double fmax = options.number("--fmax", 125e6);
    const int per_decade = options.integer("--points-per-decade", 20);
    if (!(f0 > 0.0))
        throw UsageError("--f0 must be positive");
    if (!(fmin > 0.0) || !(fmax > fmin))
        throw UsageError("the sweep needs 0 < fmin < fmax");
    if (per_decade < 1)
        throw UsageError("--points-per-decade must be 1 or more");

    const auto isf = bident::read_isf_file(isf_path);
    const auto spectra = bident::read_spectra_file(spectra_path);
    const bident::PhaseNoise noise = bident::combine_noise(isf, spectra);
    for (const std::string& node : noise.unused_isf_nodes)
        std::cerr << "bident-isf: note: no spectra for node " << node << ", left out\n";

    // sweep
    FILE* out = std::fopen(out_path.c_str(), "w");
    if (!out)
        throw std::runtime_error(out_path + ": cannot write");
    std::fprintf(out, "freq_hz,l_dbc_hz,white_dbc_hz,flicker_dbc_hz\n");
    const int points = static_cast<int>(std::ceil(std::log10(fmax / fmin) * per_decade - 1e-9));
    for (int k = 0; k <= points; ++k) {
        const double f = k == points ? fmax : fmin * std::pow(fmax / fmin, static_cast<double>(k) / points);
        std::fprintf(out, "%.9g,%.6f,%.6f,%.6f\n", f, noise.l_dbc(f), noise.white_dbc(f),
                     noise.flicker_dbc(f));
    }
    if (std::fclose(out) != 0)
        throw std::runtime_error(out_path + ": write failed");

    // Integrated over the sweep in closed form, and the white part's period
    // jitter from L = f0^3 sigma^2 / f^2
    const double phase_variance = noise.white * (1.0 / fmin - 1.0 / fmax) +
                                  noise.flicker / 2.0 * (1.0 / (fmin * fmin) - 1.0 / (fmax * fmax));
    print("l_1mhz_dbc", noise.l_dbc(1e6));
    print("l_10mhz_dbc", noise.l_dbc(10e6));
    print("white_1mhz_dbc", noise.white_dbc(1e6));
    print("flicker_1mhz_dbc", noise.flicker_dbc(1e6));
    print("corner_hz", noise.white > 0.0 ? noise.flicker / noise.white : 0.0);
    print("jitter_rms_s", std::sqrt(phase_variance) / (2.0 * pi * f0));
    print("period_jitter_s", std::sqrt(noise.white / (2.0 * f0 * f0 * f0)));
    for (const bident::NodeNoise& node : noise.nodes) {
        bident::PhaseNoise single;
        single.white = node.white;
        single.flicker = node.flicker;
        print("l_1mhz_dbc." + node.node, single.l_dbc(1e6));
        print("fit_error." + node.node, node.worst_fit_error);
    }
    return 0;
}

int run_shift(const std::vector<std::string>& args)
{
    const Options options(args, {"--qmax", "--charge", "--gamma", "--f0"}, {});
    const double qmax = options.number("--qmax");
    const double charge = options.number("--charge");
    const double gamma = options.number("--gamma");
    const double f0 = options.number("--f0");
    const double shift_rad = bident::phase_shift_rad(qmax, charge, gamma);
    const double shift_s = bident::edge_shift_s(qmax, charge, gamma, f0);
    print("shift_rad", shift_rad);
    print("shift_s", shift_s);
    return 0;
}

int run_jitter(const std::vector<std::string>& args)
{
    const Options options(args,
                          {"--f0", "--n", "--ki", "--ip", "--ii", "--gvi", "--ci", "--tau-r", "--sources",
                           "--out", "--fmin", "--fmax", "--points-per-decade"},
                          {});
    bident::LoopTerms terms;
    terms.n = options.number("--n");
    terms.ki = options.number("--ki");
    terms.ip = options.number("--ip");
    terms.ii = options.number("--ii");
    terms.gvi = options.number("--gvi");
    terms.ci = options.number("--ci");
    terms.tau_r = options.number("--tau-r");
    bident::JitterOptions jitter;
    jitter.f0 = options.number("--f0");
    jitter.fmin = options.number("--fmin", jitter.fmin);
    jitter.fmax = options.number("--fmax", jitter.fmax);
    jitter.points_per_decade = options.integer("--points-per-decade", jitter.points_per_decade);
    const std::string sources_path = options.text("--sources");
    const std::string out_path = options.text("--out");
    if (!(jitter.f0 > 0.0))
        throw UsageError("--f0 must be positive");
    if (!(jitter.fmin > 0.0) || !(jitter.fmax > jitter.fmin))
        throw UsageError("the sweep needs 0 < fmin < fmax");
    if (jitter.points_per_decade < 1)
        throw UsageError("--points-per-decade must be 1 or more");

    const auto sources = bident::read_sources_file(sources_path);
    const bident::JitterBudget budget = bident::jitter_budget(terms, sources, jitter);
    bident::write_budget_file(out_path, sources, budget);
    print("rj_ps", budget.total * 1e12);
    for (std::size_t k = 0; k < sources.size(); ++k)
        print(sources[k].name + "_ps", budget.jitter[k] * 1e12);
    print("bw_mhz", budget.response.bandwidth * 1e-6);
    print("peaking_db", budget.response.peaking_db);
    print("crossover_mhz", budget.response.crossover * 1e-6);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty())
            throw UsageError("the commands are kick, extract, noise, shift and jitter");
        const std::vector<std::string> rest(args.begin() + 1, args.end());
        if (args[0] == "kick")
            return run_kick(rest);
        if (args[0] == "extract")
            return run_extract(rest);
        if (args[0] == "noise")
            return run_noise(rest);
        if (args[0] == "shift")
            return run_shift(rest);
        if (args[0] == "jitter")
            return run_jitter(rest);
        if (args[0] == "--help" || args[0] == "-h") {
            std::cout << usage;
            return 0;
        }
        throw UsageError("unknown command " + args[0] + "; the commands are kick, extract, noise, shift and jitter");
    } catch (const UsageError& error) {
        std::cerr << "bident-isf: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "bident-isf: " << error.what() << "\n";
        return 1;
    }
}
