// Kicked ngspice runs of a free-running ring for its ISF
#include "isf_kick.hpp"

#include <spawn.h>
#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <filesystem>
#include <fstream>
#include <limits>
#include <mutex>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "loop_measure.hpp"

extern char** environ;

namespace bident {

namespace fs = std::filesystem;

namespace {

constexpr double hysteresis_fraction = 0.1;
constexpr int settle_after_kick = 2;
constexpr int edges_averaged = 2;
// The reference runs this much longer than the guess needs, so a ring a
// little slower than --period still gives every kick its settled edges.
constexpr double run_margin = 1.25;
constexpr double period_tolerance = 0.1;

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error(path.string() + ": cannot write");
}

std::string quoted(const std::string& text)
{
    std::string out = "'";
    for (char c : text)
        out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

std::string folder_name(const std::string& node)
{
    std::string name = "kick_";
    for (char c : node)
        name += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
    return name;
}

std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.12e", value);
    return text;
}

// The fragment must stop short of the analysis, which we append
void check_fragment(const std::string& text, const std::string& path)
{
    std::istringstream lines(text);
    std::string line;
    std::size_t count = 0;
    while (std::getline(lines, line)) {
        ++count;
        std::istringstream words(line);
        std::string first;
        words >> first;
        first = lower(first);
        if (first == ".tran" || first == ".control" || first == ".endc" || first == ".end")
            throw std::runtime_error(path + ":" + std::to_string(count) + ": " + first +
                                     " in the deck; it must hold no analysis, .control or .end");
    }
    if (count == 0)
        throw std::runtime_error(path + ": empty deck");
}

// One PWL source from ground into the node, a trapezoid of base width and a
// quarter of it for each ramp, so every kick carries the charge
std::string kick_source(const std::string& node, const std::vector<double>& centres, double charge,
                        double width)
{
    const double ramp = width / 4.0;
    const double peak = charge / (width - ramp);
    std::ostringstream text;
    text << "ikick_isf 0 " << node << " pwl(0 0";
    for (double centre : centres) {
        const double start = centre - width / 2.0;
        text << "\n+ " << number(start) << " 0 " << number(start + ramp) << " " << number(peak) << " "
             << number(start + width - ramp) << " " << number(peak) << " " << number(start + width)
             << " 0";
    }
    text << ")\n";
    return text.str();
}

std::string transient_deck(const std::string& fragment, const std::vector<std::string>& columns,
                           const std::string& kicks, double step, double stop)
{
    std::ostringstream deck;
    deck << fragment;
    if (!fragment.empty() && fragment.back() != '\n')
        deck << "\n";
    deck << kicks << ".options method=trap\n"
         << ".tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n"
         << ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata wave.txt";
    for (const std::string& column : columns)
        deck << " " << column;
    deck << "\n.endc\n.end\n";
    return deck.str();
}

void prepare_folder(const fs::path& folder, const std::string& deck, const std::string& osdi)
{
    fs::create_directories(folder);
    fs::remove(folder / "wave.txt");
    std::string init = "set num_threads=1\nset ng_nomodcheck\nset numdgt=15\n";
    if (!osdi.empty())
        init += "osdi " + osdi + "\n";
    write_text(folder / ".spiceinit", init);
    write_text(folder / "run.sp", deck);
}

// Runs the folders side by side, jobs at a time, and rethrows the first failure
void run_all(const std::vector<fs::path>& folders, const std::string& ngspice, int jobs)
{
    std::mutex lock;
    std::size_t next = 0;
    std::exception_ptr failure;
    auto worker = [&]() {
        for (;;) {
            std::size_t mine;
            {
                std::lock_guard<std::mutex> guard(lock);
                if (next >= folders.size() || failure)
                    return;
                mine = next++;
            }
            try {
                run_ngspice(folders[mine].string(), ngspice);
            } catch (...) {
                std::lock_guard<std::mutex> guard(lock);
                if (!failure)
                    failure = std::current_exception();
            }
        }
    };
    std::vector<std::thread> threads;
    const int count = std::max(1, std::min<int>(jobs, static_cast<int>(folders.size())));
    for (int k = 0; k < count; ++k)
        threads.emplace_back(worker);
    for (std::thread& thread : threads)
        thread.join();
    if (failure)
        std::rethrow_exception(failure);
}

}  // namespace

std::string default_osdi()
{
    const char* pdk = std::getenv("PDK_ROOT");
    if (!pdk || !*pdk)
        return "";
    return (fs::path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi").string();
}

void run_ngspice(const std::string& folder, const std::string& ngspice)
{
    const std::string command =
        "cd " + quoted(folder) + " && exec " + quoted(ngspice) + " -b run.sp > run.log 2>&1";
    const char* argv[] = {"/bin/sh", "-c", command.c_str(), nullptr};
    pid_t pid = 0;
    const int spawned = posix_spawn(&pid, "/bin/sh", nullptr, nullptr, const_cast<char**>(argv), environ);
    if (spawned != 0)
        throw std::runtime_error(folder + ": cannot start /bin/sh: " + std::strerror(spawned));
    int status = 0;
    while (waitpid(pid, &status, 0) < 0)
        if (errno != EINTR)
            throw std::runtime_error(folder + ": lost the ngspice process");

    const fs::path log = fs::path(folder) / "run.log";
    if (WIFEXITED(status) && WEXITSTATUS(status) == 127)
        throw std::runtime_error(folder + ": cannot run ngspice as '" + ngspice + "' (" +
                                 (fs::exists(log) ? read_text(log.string()) : std::string("no log")) + ")");

    // ngspice exits 0 after most failures, so any such line in its log voids the run
    static const std::regex fatal(
        "(^error|\\berror:|timestep too small|simulation interrupted|aborted|fatal|no such file|"
        "could not find)",
        std::regex::icase);
    std::vector<std::string> bad;
    std::istringstream lines(fs::exists(log) ? read_text(log.string()) : std::string());
    std::string line;
    while (std::getline(lines, line))
        if (std::regex_search(line, fatal))
            bad.push_back(line);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        bad.push_back("ngspice exited with status " +
                      std::to_string(WIFEXITED(status) ? WEXITSTATUS(status) : -1));
    if (!fs::exists(fs::path(folder) / "wave.txt"))
        bad.push_back("no wave.txt written");
    if (!bad.empty()) {
        std::string message = "ngspice failed in " + folder + ":";
        for (std::size_t k = 0; k < bad.size() && k < 3; ++k)
            message += " " + bad[k] + (k + 1 < bad.size() && k < 2 ? ";" : "");
        throw std::runtime_error(message);
    }
}

KickPlacement place_kicks(const Table& reference, const std::string& node, int count, double settle_time,
                          int spacing)
{
    const std::vector<double>& time = reference.time();
    const std::vector<double>& value = reference.column("v(" + node + ")");
    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] >= settle_time / 2.0) {
            low = std::min(low, value[i]);
            high = std::max(high, value[i]);
        }
    if (!(high > low))
        throw std::runtime_error("node " + node + " does not swing in the reference run");
    const std::vector<double> edges =
        rising_edges(time, value, 0.5 * (low + high), hysteresis_fraction * (high - low));

    const auto first = std::lower_bound(edges.begin(), edges.end(), settle_time);
    const std::size_t start = first - edges.begin();
    const std::size_t needed = start + static_cast<std::size_t>(count) * spacing + 1;
    if (needed > edges.size())
        throw std::runtime_error("node " + node + ": the reference run has " + std::to_string(edges.size()) +
                                 " rising edges and the kicks need " + std::to_string(needed) +
                                 "; the ring may run slower than --period says");
    KickPlacement placement;
    for (int k = 0; k < count; ++k) {
        const std::size_t edge = start + static_cast<std::size_t>(k) * spacing;
        const double cycle = edges[edge + 1] - edges[edge];
        placement.centres.push_back(edges[edge] + (k + 0.5) / count * cycle);
    }
    placement.period = (edges.back() - edges[start]) / static_cast<double>(edges.size() - 1 - start);
    return placement;
}

std::vector<double> read_kick_times(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    std::vector<double> times;
    std::string line;
    std::size_t count = 0;
    while (std::getline(in, line)) {
        ++count;
        std::istringstream words(line);
        std::string word;
        if (!(words >> word) || word[0] == '#')
            continue;
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(word.c_str(), &end);
        std::string rest;
        if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value) || (words >> rest))
            throw std::runtime_error(path + ":" + std::to_string(count) + ": '" + line +
                                     "' is not one time in s");
        times.push_back(value);
    }
    if (times.empty())
        throw std::runtime_error(path + ": no kick times");
    return times;
}

KickRun run_kicks(const KickOptions& options)
{
    if (options.nodes.empty())
        throw std::runtime_error("no nodes to kick");
    if (!(options.period > 0.0))
        throw std::runtime_error("the period must be positive");
    if (options.kicks < 1)
        throw std::runtime_error("at least one kick is needed");
    if (options.steps_per_cycle < 10)
        throw std::runtime_error("10 steps a cycle at least");
    if (options.spacing_cycles < settle_after_kick + edges_averaged + 1)
        throw std::runtime_error("kicks must be " + std::to_string(settle_after_kick + edges_averaged + 1) +
                                 " cycles apart at least");
    if (options.settle_cycles < 2)
        throw std::runtime_error("2 settling cycles at least");
    if (!options.osdi.empty() && !fs::is_regular_file(options.osdi))
        throw std::runtime_error("no OSDI model at " + options.osdi);

    const std::string fragment = read_text(options.deck);
    check_fragment(fragment, options.deck);
    const fs::path workdir = fs::absolute(options.workdir);
    std::vector<std::string> columns;
    for (const std::string& node : options.nodes)
        columns.push_back("v(" + node + ")");
    if (!options.observe.empty() &&
        std::find(options.nodes.begin(), options.nodes.end(), options.observe) == options.nodes.end())
        columns.push_back("v(" + options.observe + ")");

    const double step = options.period / options.steps_per_cycle;
    const double cycles = options.settle_cycles +
                          static_cast<double>(options.kicks + 1) * options.spacing_cycles + 4.0;
    const double stop = run_margin * cycles * options.period;

    // reference
    const fs::path reference_folder = workdir / "reference";
    prepare_folder(reference_folder, transient_deck(fragment, columns, "", step, stop), options.osdi);
    run_ngspice(reference_folder.string(), options.ngspice);
    const Table reference = read_table_file((reference_folder / "wave.txt").string());

    // one kicked run a node
    std::vector<std::vector<double>> centres;
    std::vector<fs::path> folders;
    for (const std::string& node : options.nodes) {
        const std::string observe = options.observe.empty() ? node : options.observe;
        const KickPlacement placement = place_kicks(reference, observe, options.kicks,
                                                    options.settle_cycles * options.period,
                                                    options.spacing_cycles);
        // The maximum step comes from --period, so a faster ring would run
        // with fewer steps a cycle than asked for.
        if (placement.period < (1.0 - period_tolerance) * options.period)
            throw std::runtime_error("the ring runs at a period of " + number(placement.period) +
                                     " s, under the --period of " + number(options.period) +
                                     " s by more than 10 %; run again with that period");
        centres.push_back(placement.centres);
        const fs::path folder = workdir / folder_name(node);
        const std::string kicks = kick_source(node, centres.back(), options.charge, options.width);
        prepare_folder(folder, transient_deck(fragment, columns, kicks, step, stop), options.osdi);
        std::ostringstream times;
        for (double t : centres.back())
            times << number(t) << "\n";
        write_text(folder / "kicks.txt", times.str());
        folders.push_back(folder);
    }
    run_all(folders, options.ngspice, options.jobs);

    // Gamma per node
    KickRun run;
    for (std::size_t n = 0; n < options.nodes.size(); ++n) {
        const Table kicked = read_table_file((folders[n] / "wave.txt").string());
        ExtractOptions extract;
        extract.node = options.nodes[n];
        extract.observe = options.observe;
        extract.charge = options.charge;
        extract.width = options.width;
        extract.average = edges_averaged;
        extract.settle_cycles = settle_after_kick;
        run.nodes.push_back(extract_isf(reference, kicked, centres[n], extract));
        write_detail_file((folders[n] / "detail.csv").string(), run.nodes.back());
    }
    run.period = run.nodes.front().period;
    return run;
}

}  // namespace bident
