// bident-logic-bench: the Verilated control logic closed around the loop model
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "control_logic.hpp"
#include "loop_measure.hpp"
#include "loop_model.hpp"
#include "model_measure.hpp"
#include "params.hpp"

namespace {

using namespace bident;

const char* const usage = "usage: bident-logic-bench [--trace FOLDER] PARAMS [PARAMS...]\n";

// Register map
constexpr int address_ctrl = 0x00;
constexpr int address_override = 0x01;
constexpr int address_window = 0x02;
constexpr int address_status = 0x03;
constexpr int address_count = 0x04;
constexpr int address_watchdog = 0x05;
constexpr int address_trim = 0x10;
constexpr int restart_bit = 0x80;
constexpr int override_enable = 0x10;
constexpr int ref_lost_bit = 0x01;
constexpr int ref_lost_seen_bit = 0x02;

// Design values that the checks need
constexpr int window = 64;
constexpr int window_min = 64;
constexpr int window_max = 72;
constexpr int watchdog_quiet_limit = 64;
constexpr int watchdog_sync_edges = 3;

constexpr int reset_cycles = 4;
constexpr int first_write = reset_cycles + 4;

// Case bounds, all in rising ref edges
constexpr int cold_start_edges = 2000;
constexpr int relock_edges = 2500;
constexpr int held_edges = 200;
constexpr double ppm_limit = 100e-6;

// The specification's lock time, also held to the relock after a band step in lock
constexpr double lock_time_limit = 3e-6;

// Lock that holds this long clears the logic's band-step history
constexpr int history_windows = 16;

// Logic state after one rising ref edge
struct Edge {
    double time = 0.0;
    double vi = 0.0;
    double ring_cycles = 0.0;
    int band = 0;
    int trim = 0;
    int m = 0;
    int count = 0;
    bool hold = true;
    bool locked = false;
    bool cal_fail = false;
    bool searching = false;
    int watchdog = 0;
};

class Run {
public:
    explicit Run(const Params& params) : model_(params)
    {
        model_.attach_logic(make_verilated_logic());
        model_.cold_start(reset_cycles);
    }

    LoopModel& model() { return model_; }
    const LoopModel& model() const { return model_; }
    const std::vector<Edge>& edges() const { return edges_; }
    std::size_t now() const { return edges_.size(); }

    // Step in 1 ns so that every rising edge is seen on its own
    void run_to(std::size_t edge)
    {
        while (edges_.size() < edge) {
            model_.run_until(model_.time() + 1e-9);
            const auto& samples = model_.ref_samples();
            if (samples.size() > edges_.size() + 1)
                throw std::runtime_error("two ref edges inside one observation step");
            if (samples.size() > edges_.size())
                record(samples.back());
        }
    }

    void run_for(std::size_t edges) { run_to(now() + edges); }

    // By time, for stretches without reference edges; observe runs after every step
    void run_for_time(double duration, const std::function<void()>& observe)
    {
        const double end = model_.time() + duration;
        while (model_.time() < end - 1e-15) {
            model_.run_until(std::min(end, model_.time() + 1e-9));
            const auto& samples = model_.ref_samples();
            if (samples.size() > edges_.size() + 1)
                throw std::runtime_error("two ref edges inside one observation step");
            if (samples.size() > edges_.size())
                record(samples.back());
            observe();
        }
    }

    // Goes out on the next rising edge
    void write(int address, int data) { model_.write_register(model_.time(), address, data); }

private:
    void record(const RefSample& sample)
    {
        auto& logic = model_.logic();
        const LogicOutputs out = logic.outputs();
        Edge edge;
        edge.time = sample.time;
        edge.vi = sample.vi;
        edge.ring_cycles = sample.ring_cycles;
        edge.band = out.band;
        edge.trim = out.trim;
        edge.m = out.m;
        edge.hold = out.hold;
        edge.locked = out.locked;
        edge.cal_fail = out.cal_fail;
        edge.searching = (logic.read(address_status) >> 3) & 1;
        edge.count = logic.read(address_count);
        edge.watchdog = logic.read(address_watchdog);
        edges_.push_back(edge);
    }

    LoopModel model_;
    std::vector<Edge> edges_;
};

// Checks

struct Verdict {
    std::vector<std::string> faults;
    std::vector<std::string> notes;
    std::vector<Edge> trace;
    bool reference_stopped = false;
    std::map<std::string, double> figures;

    void fail(const std::string& text) { faults.push_back(text); }
    void note(const std::string& text) { notes.push_back(text); }
    void figure(const std::string& name, double value) { figures[name] = value; }
    void keep(const Run& run) { trace = run.edges(); }
};

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0, double d = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

double channel_frequency(const Params& params, int m)
{
    return 2.0 * (7 + m) * params.fref;
}

bool covers(const Params& params, int band, double frequency)
{
    return params.frequency(band, params.window_low) <= frequency &&
           frequency <= params.frequency(band, params.window_high);
}

std::vector<int> covering_bands(const Params& params, double frequency)
{
    std::vector<int> bands;
    for (int b = 0; b < band_count; ++b)
        if (covers(params, b, frequency))
            bands.push_back(b);
    return bands;
}

std::optional<std::size_t> first_where(const std::vector<Edge>& edges, std::size_t from,
                                       const std::function<bool(const Edge&)>& test)
{
    for (std::size_t k = from; k < edges.size(); ++k)
        if (test(edges[k]))
            return k;
    return std::nullopt;
}

bool always(const std::vector<Edge>& edges, std::size_t from,
            const std::function<bool(const Edge&)>& test)
{
    return !first_where(edges, from, [&](const Edge& e) { return !test(e); });
}

// Ring cycles per ref cycle over the last window, against N
double frequency_error(const std::vector<Edge>& edges, int length = window)
{
    const std::size_t last = edges.size() - 1;
    const std::size_t first = last - length;
    const double ratio = 2.0 * (7 + edges[last].m);
    return (edges[last].ring_cycles - edges[first].ring_cycles) / (length * ratio) - 1.0;
}

// Every band that the keep rule can end on: with vi at vlow a bit is kept when either of
// the two counts over W, read half a reference cycle apart, is below W. Each window
// counts the fb periods in W reference cycles rounded either way, and between them they
// see the slip of any band more than half a count under the channel. So a band that runs
// within half a count under the channel may go either way, and any other band has
// exactly one answer. The margin covers vi's last approach to vlow in the first window.
constexpr double keep_margin = 0.05;

void search_paths(const Params& params, double channel, int length, int kept, int bit,
                  std::set<int>& ends)
{
    if (bit < 0) {
        ends.insert(kept);
        return;
    }
    const int trial = kept | (1 << bit);
    const double count = length * params.frequency(trial, params.vlow) / channel;
    if (count < length)
        search_paths(params, channel, length, trial, bit - 1, ends);
    if (count > length - 0.5 - keep_margin)
        search_paths(params, channel, length, kept, bit - 1, ends);
}

std::set<int> searched_bands(const Params& params, double channel, int length = window)
{
    std::set<int> ends;
    search_paths(params, channel, length, 0, 3, ends);
    return ends;
}

std::string band_list(const std::set<int>& bands)
{
    std::string text;
    for (int b : bands)
        text += (text.empty() ? "" : " or ") + std::to_string(b);
    return text;
}

// The band that the logic kept where the loop first closes after the restart at edge
// `from`, before any band step, against the bands the keep rule gives
void check_search(const Params& params, const std::vector<Edge>& edges, std::size_t from,
                  double channel, Verdict& verdict, int length = window)
{
    const auto close = first_where(edges, from, [](const Edge& e) { return !e.hold; });
    const auto failed = first_where(edges, from, [](const Edge& e) { return e.cal_fail; });
    const auto end = close ? close : failed;
    if (!end) {
        verdict.fail("the search never ended");
        return;
    }
    const std::set<int> expected = searched_bands(params, channel, length);
    const int kept = edges[*end].band;
    verdict.note("the keep rule gives band " + band_list(expected) + ", the search kept " +
                 std::to_string(kept));
    if (!expected.count(kept))
        verdict.fail("the search kept band " + std::to_string(kept) + ", the keep rule gives " +
                     band_list(expected));
}

void check_held_lock(const Params& params, const std::vector<Edge>& edges, std::size_t lock,
                     Verdict& verdict, int length = window);

// The sequence from a restart at edge `from`: the search's band where the loop first
// closes, then lock in a covering band that holds to the end
void check_lock(const Params& params, const std::vector<Edge>& edges, std::size_t from,
                double channel, Verdict& verdict, int length = window)
{
    if (!always(edges, from, [](const Edge& e) { return !e.cal_fail; }))
        verdict.fail("cal_fail raised");

    const auto close = first_where(edges, from, [](const Edge& e) { return !e.hold; });
    const auto lock = first_where(edges, from, [](const Edge& e) { return e.locked; });
    if (!close || !lock) {
        verdict.fail(close ? "no lock" : "the loop never closed");
        return;
    }
    const int searched = edges[*close].band;
    const int final_band = edges[*lock].band;
    verdict.note(format("closed in band %g, locked in band %g at edge %g (%.3f us)", searched,
                        final_band, static_cast<double>(*lock - from),
                        (edges[*lock].time - edges[from].time) * 1e6));

    if (!covers(params, final_band, channel))
        verdict.fail(format("band %g does not cover %.4g GHz", final_band, channel / 1e9));
    if (std::abs(searched - final_band) > 1)
        verdict.fail(format("search ended %g bands from the lock band",
                            std::abs(searched - final_band)));
    check_held_lock(params, edges, *lock, verdict, length);
}

// Lock from edge `lock` to the end, every window counting W, and the output on channel
void check_held_lock(const Params& params, const std::vector<Edge>& edges, std::size_t lock,
                     Verdict& verdict, int length)
{
    if (!always(edges, lock, [](const Edge& e) { return e.locked; }))
        verdict.fail("lock lost again");
    if (!always(edges, lock, [&](const Edge& e) { return e.count == length; }))
        verdict.fail("a window in lock did not count W");
    if (edges.size() - lock < static_cast<std::size_t>(held_edges))
        verdict.fail(format("lock came %g edges before the end, too late to judge",
                            static_cast<double>(edges.size() - lock)));

    const Edge& end = edges.back();
    const double error = frequency_error(edges, length);
    verdict.note(format("end: vi %.4f V, %.2f ppm", end.vi, error * 1e6));
    if (end.vi < params.window_low || end.vi > params.window_high)
        verdict.fail(format("vi %.4f V outside its window", end.vi));
    if (std::abs(error) > ppm_limit)
        verdict.fail(format("output %.1f ppm off", error * 1e6));
}

// cal_fail raised and held with the loop on hold, never a lock
void check_cal_fail(const std::vector<Edge>& edges, Verdict& verdict)
{
    if (!always(edges, 0, [](const Edge& e) { return !e.locked; }))
        verdict.fail("locked was asserted");
    const auto failed = first_where(edges, 0, [](const Edge& e) { return e.cal_fail; });
    if (!failed) {
        verdict.fail("cal_fail never raised");
        return;
    }
    verdict.note(format("cal_fail at edge %g in band %g, last count %g",
                        static_cast<double>(*failed), edges[*failed].band, edges[*failed].count));
    if (!always(edges, *failed, [](const Edge& e) { return e.cal_fail && e.hold; }))
        verdict.fail("cal_fail or hold dropped afterwards");
}

int band_steps(const std::vector<Edge>& edges, std::size_t from)
{
    int steps = 0;
    for (std::size_t k = from + 1; k < edges.size(); ++k)
        if (!edges[k].searching && !edges[k - 1].searching && edges[k].band != edges[k - 1].band)
            ++steps;
    return steps;
}

int lock_rises(const std::vector<Edge>& edges, std::size_t from)
{
    int rises = 0;
    for (std::size_t k = from + 1; k < edges.size(); ++k)
        if (edges[k].locked && !edges[k - 1].locked)
            ++rises;
    return rises;
}

// The ring over the channel, averaged over each reference cycle. Cycle k runs from edge k
// to k + 1, with the codes that edge k set.
std::vector<double> cycle_errors(const std::vector<Edge>& edges, double channel)
{
    std::vector<double> time, cycles;
    for (const Edge& e : edges) {
        time.push_back(e.time);
        cycles.push_back(e.ring_cycles);
    }
    return interval_frequency_errors(time, cycles, channel);
}

// The largest over cycles from to to - 1, to the last whole cycle at most
double peak_error(const std::vector<Edge>& edges, std::size_t from, std::size_t to,
                  double channel)
{
    std::vector<double> time, cycles;
    for (const Edge& e : edges) {
        time.push_back(e.time);
        cycles.push_back(e.ring_cycles);
    }
    return peak_frequency_error(time, cycles, from, std::min(to, edges.size() - 1), channel);
}

// The model's lock from edge `from` on, counted as the model bench counts it: every later
// edge within 100 ppm and with its phase error within 5 ps of the final one. The
// reference period is the one in force from `from`, so this works after a retune.
LockResult model_lock(const Run& run, const Params& params, std::size_t from, double fref)
{
    const auto& edges = run.edges();
    const LoopModel& model = run.model();
    const auto errors = phase_errors(model.ref_edges(), model.fb_edges(), 1.0 / fref);
    if (errors.size() != edges.size())
        throw std::runtime_error("ref edges and bench edges differ in number");

    const auto frequency = cycle_errors(edges, 2.0 * (7 + edges.back().m) * fref);
    LockTrace trace;
    for (std::size_t k = from; k < edges.size(); ++k) {
        trace.time.push_back(edges[k].time);
        trace.error.push_back(errors[k]);
        trace.frequency_error.push_back(k > from ? frequency[k - 1] : 1.0);
    }
    trace.final_vi = edges.back().vi;
    trace.final_locked = edges.back().locked;
    LockLimits limits;
    limits.window_low = params.window_low;
    limits.window_high = params.window_high;
    return lock_time(trace, limits);
}

// Cases

Run cold_start(const Params& params, int m)
{
    Run run(params);
    if (m != 7) {
        run.run_to(first_write);
        run.write(address_ctrl, m);
    }
    return run;
}

// Cold start on channel m, then the searched band and the lock
void search_and_lock(const Params& params, int m, double channel, Verdict& verdict)
{
    Run run = cold_start(params, m);
    run.run_to(cold_start_edges);
    verdict.keep(run);
    const std::size_t from = m != 7 ? first_write + 1 : 0;
    check_search(params, run.edges(), from, channel, verdict);
    check_lock(params, run.edges(), from, channel, verdict);
}

// Cold start on every channel, with the model's lock time and the overshoot of the first
// close
void channel_case(const Params& params, int m, Verdict& verdict)
{
    const double channel = channel_frequency(params, m);
    if (covering_bands(params, channel).empty())
        verdict.fail(format("no band of the set covers %.4g GHz", channel / 1e9));
    Run run = cold_start(params, m);
    run.run_to(cold_start_edges);
    verdict.keep(run);
    const std::size_t from = m != 7 ? first_write + 1 : 0;
    check_search(params, run.edges(), from, channel, verdict);
    check_lock(params, run.edges(), from, channel, verdict);

    const auto close = first_where(run.edges(), from, [](const Edge& e) { return !e.hold; });
    if (close) {
        const double peak = peak_error(run.edges(), *close, run.now(), channel);
        verdict.note(format("peak %.3f %% over the channel after the close", peak * 100));
        verdict.figure("overshoot_cold", peak * 100);
    }

    // counted from the assertion of rst_n, as in the model bench
    const LockResult lock = model_lock(run, params, 0, params.fref);
    if (!lock.locked) {
        verdict.fail("no lock by the model's measure: " + lock.reason);
        return;
    }
    verdict.note(format("model lock time %.3f us", lock.time * 1e6));
    verdict.figure("lock_time", lock.time * 1e6);
    if (lock.time > lock_time_limit)
        verdict.fail(format("model lock time %.3f us, over %.1f us", lock.time * 1e6,
                            lock_time_limit * 1e6));
}

// Cold start on channel m from 96 start phases: the reference held back by 0 to 8 ns
// while the loop is open, so that fb meets the search windows at every phase. Each start
// must close in a band of the keep rule and lock within the specification's time.
void start_phase_case(const Params& params, int m, Verdict& verdict)
{
    const double channel = channel_frequency(params, m);
    const double stop = cold_start_edges / params.fref;
    const StartPhases phases;
    const PhaseSweep sweep = start_phase_sweep(params, m, stop, phases);

    const std::set<int> expected = searched_bands(params, channel);
    std::set<int> closed(sweep.closed.begin(), sweep.closed.end());
    verdict.note("the keep rule gives band " + band_list(expected) + ", the starts closed in " +
                 band_list(closed));
    for (int band : closed)
        if (!expected.count(band))
            verdict.fail(format("a start closed in band %g, outside the keep rule's", band));

    if (sweep.unlocked > 0)
        verdict.fail(format("%g of %g starts without lock, the latest: ",
                            static_cast<double>(sweep.unlocked),
                            static_cast<double>(phases.count)) +
                     sweep.worst.reason);
    const double worst = *std::max_element(sweep.times.begin(), sweep.times.end());
    const auto late = std::count_if(sweep.times.begin(), sweep.times.end(),
                                    [](double t) { return t > lock_time_limit; });
    verdict.note(format("model lock time up to %.3f us, at %.3f ns of delay", worst * 1e6,
                        sweep.worst_delay * 1e9));
    verdict.figure("lock_time_phases", worst * 1e6);
    if (late > 0)
        verdict.fail(format("model lock time up to %.3f us, over %.1f us from %g of %g starts",
                            worst * 1e6, lock_time_limit * 1e6, static_cast<double>(late),
                            static_cast<double>(phases.count)));
}

// The set's tuning table scaled so that band 15 runs `short_by` under 7 GHz at vi, with
// `extra` on top of the table (the proportional path's reach)
Params top_band_short(const Params& params, double vi, double short_by, double extra = 0.0)
{
    Params scaled = params;
    const double top = params.frequency(band_count - 1, vi);
    const double target = (1.0 - short_by) * channel_frequency(params, 7) - extra;
    if (!(target > 0.0))
        throw std::runtime_error("the proportional path alone reaches 7 GHz");
    scaled.scale_tuning(target / top);
    return scaled;
}

// The most that cp_prop adds with up on for the whole cycle, at the highest trim
double proportional_reach(const Params& params)
{
    const int top = band_count - 1;
    const double vi = params.vi_ceiling;
    return params.ring_gain(top, vi) * params.prop_current(top, trim_count - 1, vi);
}

// Even with vi at its rail and cp_prop on throughout, the ring stays 10 % under the
// channel, so the counts must see it.
void above_top_case(const Params& params, Verdict& verdict)
{
    const double reach = proportional_reach(params);
    verdict.note(format("proportional reach %.3f GHz", reach / 1e9));
    // The model's ring gain is linear in the pump current, so with a large Ip its reach
    // can pass the channel itself, and no table scaling builds this case.
    if (reach >= 0.9 * channel_frequency(params, 7)) {
        verdict.fail(format("the model's proportional reach of %.3f GHz leaves no band 15 "
                            "that the counts must see", reach / 1e9));
        return;
    }
    const Params scaled = top_band_short(params, params.vi_ceiling, 0.10, reach);
    Run run(scaled);
    run.run_to(cold_start_edges);
    verdict.keep(run);
    const auto& edges = run.edges();
    check_search(scaled, edges, 0, channel_frequency(params, 7), verdict);
    check_cal_fail(edges, verdict);

    const auto failed = first_where(edges, 0, [](const Edge& e) { return e.cal_fail; });
    if (failed && std::abs(edges[*failed].count - window) < 2)
        verdict.fail(format("the last window counted %g, so the counts never saw it",
                            edges[*failed].count));
}

// Case C1 and its milder form: fb stays on frequency with vi past the high threshold, so only
// the comparators can tell. The windows before cal_fail must count W to show it.
void vi_outside_case(const Params& params, bool railed, Verdict& verdict)
{
    const double vi = railed ? params.vi_ceiling : params.viwin_high;
    const Params scaled = top_band_short(params, vi, 0.05);
    Run run(scaled);
    run.run_to(cold_start_edges);
    verdict.keep(run);
    const auto& edges = run.edges();
    check_search(scaled, edges, 0, channel_frequency(params, 7), verdict);
    check_cal_fail(edges, verdict);

    const auto failed = first_where(edges, 0, [](const Edge& e) { return e.cal_fail; });
    if (!failed)
        return;
    double highest = 0.0;
    for (std::size_t k = 0; k < *failed; ++k)
        highest = std::max(highest, edges[k].vi);
    verdict.note(format("highest vi %.4f V", highest));
    if (railed && highest < params.vi_ceiling - 1e-3)
        verdict.fail(format("vi stopped at %.4f V, short of its rail", highest));
    if (highest <= params.viwin_high)
        verdict.fail("vi never passed the high threshold");
    if (std::abs(edges[*failed].count - window) > 1)
        verdict.fail(format("the last window counted %g, so the counts alone saw it",
                            edges[*failed].count));
}

// The table split at the channel of m = 3: the band under it and every band below end
// `gap` short of it with vi at `top`, the rest start `gap` over it with vi at `bottom`
std::optional<Params> gapped_table(const Params& params, double gap, double bottom, double top,
                                   int& below, Verdict& verdict)
{
    const double channel = channel_frequency(params, 3);
    const auto bands = covering_bands(params, channel);
    if (bands.empty() || bands.front() == band_count - 1) {
        verdict.fail(format("no band pair around %.4g GHz to open a gap in", channel / 1e9));
        return std::nullopt;
    }
    below = bands.front();

    Params gapped = params;
    const double down = (1.0 - gap) * channel / params.frequency(below, top);
    const double up = (1.0 + gap) * channel / params.frequency(below + 1, bottom);
    for (int b = 0; b < band_count; ++b)
        for (double& f : gapped.freq[b])
            f *= b <= below ? down : up;
    return gapped;
}

// A 4 % gap between band b and b + 1 right at the channel
void band_gap_case(const Params& params, Verdict& verdict)
{
    const int m = 3;
    int below = 0;
    const auto gapped =
        gapped_table(params, 0.04, params.window_low, params.window_high, below, verdict);
    if (!gapped)
        return;

    Run run = cold_start(*gapped, m);
    run.run_to(cold_start_edges);
    verdict.keep(run);
    check_search(*gapped, run.edges(), first_write + 1, channel_frequency(params, m), verdict);
    check_cal_fail(run.edges(), verdict);
    verdict.note(format("gap between bands %g and %g, %g band steps", below, below + 1,
                        band_steps(run.edges(), first_write + 1)));
}

// A gap of 0.1 % (or 0.01 %) either side of the channel, at the comparators' thresholds.
// The band under it reaches the channel just past the high threshold, so the loop can
// settle long enough for a lock and only then show vi above its window. Band b + 1 can
// lock in the same way before vi has come down through the low threshold. The step back
// down comes well within 16 windows of either lock, so it must end in cal_fail, with no
// second search and at most two lock rises.
void narrow_gap_case(const Params& params, double gap, Verdict& verdict)
{
    const int m = 3;
    const int rises_allowed = 2;
    int below = 0;
    const auto gapped =
        gapped_table(params, gap, params.viwin_low, params.viwin_high, below, verdict);
    if (!gapped)
        return;

    Run run = cold_start(*gapped, m);
    run.run_to(cold_start_edges + relock_edges);
    verdict.keep(run);
    const auto& edges = run.edges();
    const std::size_t from = first_write + 1;
    check_search(*gapped, edges, from, channel_frequency(params, m), verdict);

    const int rises = lock_rises(edges, from);
    const auto close = first_where(edges, from, [](const Edge& e) { return !e.hold; });
    const auto failed = first_where(edges, from, [](const Edge& e) { return e.cal_fail; });
    verdict.note(format("gap between bands %g and %g, %g lock rises, %g band steps", below,
                        below + 1, rises, band_steps(edges, from)));
    if (rises > rises_allowed)
        verdict.fail(format("locked rose %g times", rises));
    if (close && first_where(edges, *close, [](const Edge& e) { return e.searching; }))
        verdict.fail("the search ran again after the loop had closed");
    if (!failed) {
        verdict.fail("cal_fail never raised");
        return;
    }
    verdict.note(format("cal_fail at edge %g (%.3f us) in band %g", static_cast<double>(*failed),
                        (edges[*failed].time - edges[from].time) * 1e6, edges[*failed].band));
    if (!always(edges, *failed, [](const Edge& e) { return e.cal_fail && e.hold && !e.locked; }))
        verdict.fail("cal_fail or hold dropped afterwards");
}

// Bands from c up scaled so that the channel sits in band c between window_low and vlow,
// where the search (vi at vlow) must turn c down, and bands under c scaled to end 3 %
// short of it. The search lands on c - 1, and one step up must find the lock.
void band_step_case(const Params& params, Verdict& verdict)
{
    const int m = 3;
    const double channel = channel_frequency(params, m);
    const auto bands = covering_bands(params, channel);
    if (bands.empty() || bands.back() == 0) {
        verdict.fail(format("no band pair around %.4g GHz to place the channel in", channel / 1e9));
        return;
    }
    const int upper = bands.back();
    const double low_vi = 0.5 * (params.window_low + params.vlow);

    Params shifted = params;
    const double down = 0.97 * channel / params.frequency(upper - 1, params.window_high);
    const double up = channel / params.frequency(upper, low_vi);
    for (int b = 0; b < band_count; ++b)
        for (double& f : shifted.freq[b])
            f *= b < upper ? down : up;

    Run run = cold_start(shifted, m);
    run.run_to(cold_start_edges);
    verdict.keep(run);
    const auto& edges = run.edges();
    check_search(shifted, edges, first_write + 1, channel, verdict);
    check_lock(shifted, edges, first_write + 1, channel, verdict);

    const auto close = first_where(edges, first_write + 1, [](const Edge& e) { return !e.hold; });
    const auto lock = first_where(edges, first_write + 1, [](const Edge& e) { return e.locked; });
    if (close && edges[*close].band != upper - 1)
        verdict.fail(format("the search ended on band %g, not %g", edges[*close].band, upper - 1));
    if (lock && edges[*lock].band != upper)
        verdict.fail(format("locked in band %g, not %g", edges[*lock].band, upper));
    const LockResult settled = model_lock(run, shifted, 0, shifted.fref);
    if (settled.locked)
        verdict.note(format("model lock time %.3f us", settled.time * 1e6));
}

std::optional<std::size_t> lock_edge(const Run& run)
{
    return first_where(run.edges(), 0, [](const Edge& e) { return e.locked; });
}

// Lock on channel m first, then hold it for a while
bool lock_first(Run& run, Verdict& verdict)
{
    run.run_to(cold_start_edges);
    verdict.keep(run);
    if (!lock_edge(run) || !run.edges().back().locked) {
        verdict.fail("no lock before the event");
        return false;
    }
    return true;
}

// Retunes the reference of a locked run to fref and returns the edge at which lock
// was lost, having failed the verdict where it never was or where the search ran
// again afterwards.
std::optional<std::size_t> retune(Run& run, const Params& params, double fref, Verdict& verdict)
{
    verdict.note(format("reference from %.2f to %.2f MHz", params.fref / 1e6, fref / 1e6));
    const std::size_t event = run.now();
    run.model().frequency_change(run.model().time(), fref);
    run.run_for(relock_edges);
    verdict.keep(run);

    const auto& edges = run.edges();
    const auto lost = first_where(edges, event, [](const Edge& e) { return !e.locked; });
    if (!lost) {
        verdict.fail("lock never lost");
        return std::nullopt;
    }
    verdict.note(format("lock lost %g edges after the change", static_cast<double>(*lost - event)));
    if (first_where(edges, *lost, [](const Edge& e) { return e.searching; }))
        verdict.fail("the search ran after the loss of lock");
    return lost;
}

// The loop follows a small retune with cp_prop alone, so the new channel is put 3 %
// under the bottom of the band in use, where vi must leave its window. In lock that
// steps the band down with no new search.
void retune_case(const Params& params, Verdict& verdict)
{
    const int m = 3;
    Run run = cold_start(params, m);
    if (!lock_first(run, verdict))
        return;

    const int band = run.edges().back().band;
    const double channel = 0.97 * params.frequency(band, params.window_low);
    Params retuned = params;
    retuned.fref = channel / (2.0 * (7 + m));
    const auto lost = retune(run, params, retuned.fref, verdict);
    if (!lost)
        return;
    const auto& edges = run.edges();
    const auto close = first_where(edges, *lost, [](const Edge& e) { return !e.hold; });
    if (close && edges[*close].band != band - 1)
        verdict.fail(format("closed again in band %g, not %g", edges[*close].band, band - 1));
    // Band b - 1 applies at once, and it runs under the channel with vi anywhere up to vlow.
    if (close && *close > *lost) {
        const double held = peak_error(edges, *lost, *close, channel);
        verdict.note(format("peak over the channel %.3f %% while held", held * 100));
        verdict.figure("step_hold_peak", held * 100);
        if (held > 0.0)
            verdict.fail(format("the ring ran %.3f %% over the channel while held", held * 100));
    }
    check_lock(retuned, edges, *lost, channel_frequency(retuned, m), verdict);
}

// A retune of 15 %, well past the band in use. The proportional path still holds the
// count, so vi leaves its window in lock and the band steps down, once or more (in lock
// and then after closing), with no search and no cal_fail on the way.
void far_retune_case(const Params& params, Verdict& verdict)
{
    const int m = 3;
    Run run = cold_start(params, m);
    if (!lock_first(run, verdict))
        return;

    Params retuned = params;
    retuned.fref = 0.85 * params.fref;
    const auto lost = retune(run, params, retuned.fref, verdict);
    if (!lost)
        return;
    verdict.note(format("%g band steps", band_steps(run.edges(), *lost - 1)));

    // Band b - 1 is still too fast for this channel, so the ring runs over it while held.
    const double channel = channel_frequency(retuned, m);
    const auto close = first_where(run.edges(), *lost, [](const Edge& e) { return !e.hold; });
    if (close && *close > *lost)
        verdict.note(format("peak over the channel %.3f %% while held after the first step",
                            peak_error(run.edges(), *lost, *close, channel) * 100));
    check_lock(retuned, run.edges(), *lost, channel, verdict);
}

struct BandTop {
    int band;
    double fref;
};

// Start of the band-step cases: cold start on channel m and the first lock, then the
// reference raised in steps of 1 %, two windows a step, until the channel sits 20 mV of
// vi under the top of the locked band, so that the last move is no larger than at a
// channel that sits high in its band. `reach` gives the failure for a locked band whose
// neighbours do not cover the case's channels, or an empty string. Returns the locked
// band and the reference reached, or nothing once the verdict has failed.
std::optional<BandTop> approach_top(Run& run, const Params& params, int m,
                                    const std::function<std::string(int)>& reach,
                                    Verdict& verdict)
{
    if (!lock_first(run, verdict))
        return std::nullopt;

    const int band = run.edges().back().band;
    const std::string short_of = reach(band);
    if (!short_of.empty()) {
        verdict.fail(short_of);
        return std::nullopt;
    }

    const double near_top = params.frequency(band, params.window_high - 0.02) / (2.0 * (7 + m));
    double fref = params.fref;
    const std::size_t approach = run.now();
    while (fref < near_top) {
        fref = std::min(near_top, 1.01 * fref);
        run.model().frequency_change(run.model().time(), fref);
        run.run_for(2 * window);
    }
    if (!always(run.edges(), approach, [](const Edge& e) { return e.locked; })) {
        verdict.keep(run);
        verdict.fail("lock lost on the approach to the top of the band");
        return std::nullopt;
    }
    return BandTop{band, fref};
}

// The channel moved 3 % past the top of the locked band, so vi rises out of its window in
// lock and the band steps up. Band b + 1 must wait for the close: until then the ring
// runs band b with vi falling to vlow, under the channel in every reference cycle. The
// loop then reacquires in band b + 1 as from a cold start, whose peak over the channel
// the datasheet states, and must relock within the specification's lock time.
void step_up_case(const Params& params, int m, Verdict& verdict)
{
    const auto past_top = [&](int band) { return 1.03 * params.frequency(band, params.window_high); };
    Run run = cold_start(params, m);
    const auto top = approach_top(run, params, m, [&](int band) {
        if (band == band_count - 1 || !covers(params, band + 1, past_top(band)))
            return format("band %g + 1 does not reach %.4g GHz", band, past_top(band) / 1e9);
        return std::string();
    }, verdict);
    if (!top)
        return;
    const auto [band, fref] = *top;
    const double channel = past_top(band);

    Params retuned = params;
    retuned.fref = channel / (2.0 * (7 + m));
    const std::size_t event = run.now();
    Params approached = params;
    approached.fref = fref;
    const auto lost = retune(run, approached, retuned.fref, verdict);
    if (!lost)
        return;

    const auto& edges = run.edges();
    const auto close = first_where(edges, *lost, [](const Edge& e) { return !e.hold; });
    if (!edges[*lost].hold || !close) {
        verdict.fail("the step did not hold the loop open and close it again");
        return;
    }
    for (std::size_t k = *lost; k < *close; ++k)
        if (edges[k].band != band) {
            verdict.fail(format("band %g while held at edge %g", edges[k].band,
                                static_cast<double>(k)));
            break;
        }
    if (edges[*close].band != band + 1)
        verdict.fail(format("closed in band %g, not %g", edges[*close].band, band + 1));

    const double held = peak_error(edges, *lost, *close, channel);
    const double reacquired = peak_error(edges, *close, edges.size(), channel);
    verdict.note(format("band %g to %g, held %g cycles", band, band + 1,
                        static_cast<double>(*close - *lost)));
    verdict.note(format("peak over the channel %.3f %% while held, %.3f %% after the close",
                        held * 100, reacquired * 100));
    verdict.figure("step_hold_peak", held * 100);
    verdict.figure("overshoot", reacquired * 100);
    if (held > 0.0)
        verdict.fail(format("the ring ran %.3f %% over the channel while held", held * 100));

    check_lock(retuned, edges, *lost, channel, verdict);
    const LockResult relock = model_lock(run, retuned, event, retuned.fref);
    if (!relock.locked) {
        verdict.fail("no relock by the model's measure: " + relock.reason);
        return;
    }
    const double relock_time = relock.time - edges[event].time;
    verdict.note(format("model relock %.3f us after the reference moved", relock_time * 1e6));
    verdict.figure("relock_time", relock_time * 1e6);
    if (relock_time > lock_time_limit)
        verdict.fail(format("relock took %.3f us, over %.1f us", relock_time * 1e6,
                            lock_time_limit * 1e6));
}

// A step up in lock, and the reference moved back down past the reach of band b + 1
// `held` windows after the relock. The history keeps the step up until lock has held for
// 16 windows, so a return within them is a reversal and must raise cal_fail with the
// loop on hold, while a later one must step back down and lock in band b. A rule that
// cleared the history whenever locked rose would relock in both.
void step_back_case(const Params& params, int held, Verdict& verdict)
{
    const int m = 3;
    const auto up_of = [&](int band) { return 1.03 * params.frequency(band, params.window_high); };
    const auto down_of = [&](int band) { return 0.97 * params.frequency(band + 1, params.window_low); };
    Run run = cold_start(params, m);
    const auto top = approach_top(run, params, m, [&](int band) {
        const double up = up_of(band);
        const double down = down_of(band);
        if (band == band_count - 1 || !covers(params, band + 1, up) || !covers(params, band, down))
            return format("bands %g and %g do not reach %.4g and %.4g GHz", band, band + 1,
                          up / 1e9, down / 1e9);
        return std::string();
    }, verdict);
    if (!top)
        return;
    const int band = top->band;
    const double up = up_of(band);
    const double down = down_of(band);

    // up, and wait for lock in band b + 1
    const std::size_t event = run.now();
    run.model().frequency_change(run.model().time(), up / (2.0 * (7 + m)));
    const auto in_upper = [&](const Edge& e) { return e.locked && e.band == band + 1; };
    while (run.now() < event + relock_edges && !in_upper(run.edges().back()))
        run.run_for(1);
    verdict.keep(run);
    if (!in_upper(run.edges().back())) {
        verdict.fail(format("no lock in band %g after the step up", band + 1));
        return;
    }
    const std::size_t relock = run.now() - 1;
    run.run_for(static_cast<std::size_t>(held) * window);
    verdict.keep(run);
    if (!always(run.edges(), relock, [](const Edge& e) { return e.locked; })) {
        verdict.fail("lock in band b + 1 did not hold until the return");
        return;
    }

    // back down
    Params lowered = params;
    lowered.fref = down / (2.0 * (7 + m));
    const std::size_t back = run.now();
    run.model().frequency_change(run.model().time(), lowered.fref);
    run.run_for(relock_edges);
    verdict.keep(run);
    const auto& edges = run.edges();
    const auto lost = first_where(edges, back, [](const Edge& e) { return !e.locked; });
    if (!lost) {
        verdict.fail("lock never lost on the return");
        return;
    }
    const auto failed = first_where(edges, back, [](const Edge& e) { return e.cal_fail; });
    verdict.note(format("band %g to %g, lock held %.1f windows there, lost %g edges after "
                        "the return",
                        band, band + 1, static_cast<double>(*lost - relock) / window,
                        static_cast<double>(*lost - back)));
    if (first_where(edges, back, [](const Edge& e) { return e.searching; }))
        verdict.fail("the search ran after the return");

    if (held < history_windows) {
        if (!failed) {
            verdict.fail("no cal_fail on a step back within 16 windows of lock");
            return;
        }
        verdict.note(format("cal_fail at edge %g after the return in band %g",
                            static_cast<double>(*failed - back), edges[*failed].band));
        if (!always(edges, *failed, [](const Edge& e) { return e.hold && !e.locked; }))
            verdict.fail("the loop did not stay on hold after cal_fail");
        return;
    }
    if (failed) {
        verdict.fail(format("cal_fail at edge %g after the return",
                            static_cast<double>(*failed - back)));
        return;
    }
    const auto close = first_where(edges, *lost, [](const Edge& e) { return !e.hold; });
    if (close && edges[*close].band != band)
        verdict.fail(format("closed again in band %g, not %g", edges[*close].band, band));
    check_lock(lowered, edges, *lost, down, verdict);
}

// A drift far down and back again. The reference at 0.85 of its value steps the band down
// in lock, once or more, and the loop relocks. Once that lock has held for 16 windows the
// steps are history, so the return must relock on the first channel without cal_fail.
// On some sets the band that 0.85 ends in still covers the first channel, so `deep`
// moves the reference further, until the band it ends in falls short of the first
// channel and the return has to step up.
void far_and_back_case(const Params& params, bool deep, Verdict& verdict)
{
    const int m = 3;
    const double channel = channel_frequency(params, m);
    Run run = cold_start(params, m);
    if (!lock_first(run, verdict))
        return;
    const int first_band = run.edges().back().band;

    Params retuned = params;
    retuned.fref = 0.85 * params.fref;
    if (deep) {
        int k = 1;
        while (first_band - k - 1 >= 0 &&
               params.frequency(first_band - k - 1, params.window_high) >= channel)
            ++k;
        if (first_band - k - 1 < 0) {
            verdict.fail("no band low enough to fall short of the channel");
            return;
        }
        const double low_channel = 0.97 * params.frequency(first_band - k, params.window_low);
        retuned.fref = low_channel / (2.0 * (7 + m));
    }
    const auto lost = retune(run, params, retuned.fref, verdict);
    if (!lost)
        return;
    const auto& edges = run.edges();
    const auto relocked = first_where(edges, *lost, [](const Edge& e) { return e.locked; });
    if (!relocked || !always(edges, *relocked, [](const Edge& e) { return e.locked; })) {
        verdict.fail("no lasting lock on the lower reference");
        return;
    }
    const double held_windows = static_cast<double>(edges.size() - *relocked) / window;
    const int low_band = edges.back().band;
    verdict.note(format("band %g to %g, lock held %.1f windows before the return", first_band,
                        low_band, held_windows));
    if (held_windows < history_windows + 1)
        verdict.fail(format("lock held only %.1f windows before the return", held_windows));
    if (deep && covers(params, low_band, channel))
        verdict.fail(format("band %g still covers the first channel", low_band));

    // back again: lock may hold through it where the band still covers the channel
    const std::size_t back = run.now();
    run.model().frequency_change(run.model().time(), params.fref);
    run.run_for(relock_edges);
    verdict.keep(run);
    const auto& after = run.edges();
    if (!always(after, back, [](const Edge& e) { return !e.cal_fail; }))
        verdict.fail("cal_fail raised on the return");
    if (first_where(after, back, [](const Edge& e) { return e.searching; }))
        verdict.fail("the search ran after the return");
    const auto lost_again = first_where(after, back, [](const Edge& e) { return !e.locked; });
    const std::size_t lock =
        lost_again ? first_where(after, *lost_again, [](const Edge& e) { return e.locked; })
                         .value_or(after.size())
                   : back;
    if (lock == after.size()) {
        verdict.fail("no lock after the return");
        return;
    }
    const int final_band = after[lock].band;
    verdict.note(format("band %g at edge %g after the return, %g band steps", final_band, static_cast<double>(lock - back),
                        band_steps(after, back)));
    verdict.note(lost_again ? "lock lost and found again on the return"
                            : "lock held through the return");
    if (!covers(params, final_band, channel))
        verdict.fail(format("band %g does not cover %.4g GHz", final_band, channel / 1e9));

    // A lock that holds through the return sees its windows off by one count while the
    // loop follows, so they must count W only once it has settled.
    const std::size_t settled = lost_again ? lock : back + 4 * window;
    if (!always(after, lock, [](const Edge& e) { return e.locked; }))
        verdict.fail("lock lost again");
    check_held_lock(params, after, settled, verdict);
}

void phase_step_case(const Params& params, Verdict& verdict)
{
    const int m = 3;
    Run run = cold_start(params, m);
    if (!lock_first(run, verdict))
        return;

    // A step under half a reference period moves no window by two counts, so the lock
    // must hold through it.
    const double step = 0.45 / params.fref;
    const std::size_t event = run.now();
    run.model().phase_step(run.model().time(), step);
    run.run_for(relock_edges);
    verdict.keep(run);

    const auto& edges = run.edges();
    if (!always(edges, event, [](const Edge& e) { return e.locked && !e.cal_fail; }))
        verdict.fail("lock dropped after a half-period phase step");
    const double error = frequency_error(edges);
    verdict.note(format("end: vi %.4f V, %.2f ppm", edges.back().vi, error * 1e6));
    if (std::abs(error) > ppm_limit)
        verdict.fail(format("output %.1f ppm off", error * 1e6));
}

// Reference edges wandering a few ps either side of their place put the fb edges on
// both sides of the rising ref edge in lock. A counter read on that edge gives windows of
// W - 1 and W + 1 now and then, which check_lock flags, so this case covers the
// falling-edge read.
void ref_wander_case(const Params& params, Verdict& verdict)
{
    const int m = 3;
    Run run = cold_start(params, m);
    run.model().phase_modulation(0.0, 3e-12, 0.137 * params.fref);
    run.run_to(cold_start_edges);
    verdict.keep(run);
    check_search(params, run.edges(), first_write + 1, channel_frequency(params, m), verdict);
    check_lock(params, run.edges(), first_write + 1, channel_frequency(params, m), verdict);
}

void m_write_case(const Params& params, Verdict& verdict)
{
    Run run(params);
    if (!lock_first(run, verdict))
        return;

    const int m = 2;
    const std::size_t event = run.now();
    run.write(address_ctrl, m);
    run.run_for(relock_edges);
    verdict.keep(run);

    const auto& edges = run.edges();
    if (edges[event + 1].locked || !edges[event + 1].hold)
        verdict.fail("the write to m did not restart the sequence");
    if (edges.back().m != m)
        verdict.fail(format("m reads %g", edges.back().m));
    check_search(params, edges, event + 1, channel_frequency(params, m), verdict);
    check_lock(params, edges, event + 1, channel_frequency(params, m), verdict);
}

void override_case(const Params& params, Verdict& verdict)
{
    const int m = 3;
    const double channel = channel_frequency(params, m);

    // Another band that covers the channel, neither the searched band nor the start
    // band 1000, so that neither can pass for the override
    Run searched_run = cold_start(params, m);
    searched_run.run_to(cold_start_edges);
    const auto close = first_where(searched_run.edges(), first_write + 1,
                                   [](const Edge& e) { return !e.hold; });
    const int searched = close ? searched_run.edges()[*close].band : -1;
    const auto bands = covering_bands(params, channel);
    if (bands.empty()) {
        verdict.fail(format("no band of the set covers %.4g GHz", channel / 1e9));
        return;
    }
    int chosen = bands.front();
    for (int b : bands)
        if (b != searched && b != 8)
            chosen = b;
    verdict.note(format("searched band %g, override band %g", searched, chosen));
    if (chosen == searched || chosen == 8)
        verdict.note("no other band covers the channel");

    Run run(params);
    run.run_to(first_write);
    run.write(address_override, override_enable | chosen);
    run.run_for(1);
    run.write(address_ctrl, restart_bit | m);
    run.run_to(cold_start_edges);
    verdict.keep(run);

    const auto& edges = run.edges();
    const std::size_t from = first_write + 3;
    if (!always(edges, from, [](const Edge& e) { return !e.searching; }))
        verdict.fail("the search ran");
    if (!always(edges, from, [&](const Edge& e) { return e.band == chosen; }))
        verdict.fail("a band other than the override was used");
    check_lock(params, edges, from, channel, verdict);
}

void trim_write_case(const Params& params, Verdict& verdict)
{
    const int m = 3;
    Run run = cold_start(params, m);
    if (!lock_first(run, verdict))
        return;

    const int band = run.edges().back().band;
    const int old_trim = run.edges().back().trim;
    const int new_trim = old_trim == 6 ? 1 : 6;
    const std::size_t written = run.now();
    run.write(address_trim + band, new_trim);
    run.run_for(held_edges);

    const auto& edges = run.edges();
    if (!always(edges, written, [&](const Edge& e) { return e.trim == old_trim; }))
        verdict.fail("trim changed before the next close");
    if (!always(edges, written, [](const Edge& e) { return e.locked; }))
        verdict.fail("the trim write disturbed the lock");

    const std::size_t restart = run.now();
    run.write(address_ctrl, restart_bit | m);
    run.run_for(cold_start_edges);
    verdict.keep(run);

    const auto close = first_where(run.edges(), restart + 1, [](const Edge& e) { return !e.hold; });
    if (!close) {
        verdict.fail("the loop never closed after the restart");
        return;
    }
    const Edge& closed = run.edges()[*close];
    verdict.note(format("band %g, trim %g to %g, trim at the close %g", band, old_trim, new_trim,
                        closed.trim));
    if (closed.band == band && closed.trim != new_trim)
        verdict.fail("the new trim was not applied at the close");
    if (closed.band != band)
        verdict.fail(format("the restart closed in band %g, so the written entry went unused",
                            closed.band));
    check_search(params, run.edges(), restart + 1, channel_frequency(params, m), verdict);
    check_lock(params, run.edges(), restart + 1, channel_frequency(params, m), verdict);
}

// The tuning table scaled so that the first band the keep rule must turn down runs a
// quarter count above the channel at vlow. Its window counts W, now and then W + 1, so
// only the rule "below W" turns it down every time.
void count_edge_case(const Params& params, int m, Verdict& verdict)
{
    const double channel = channel_frequency(params, m);
    int edge_band = -1;
    for (int b = band_count - 1; b >= 0; --b)
        if (params.frequency(b, params.vlow) >= channel)
            edge_band = b;
    if (edge_band <= 0) {
        verdict.fail(format("no band pair at vlow around %.4g GHz", channel / 1e9));
        return;
    }

    Params scaled = params;
    scaled.scale_tuning(channel * (1.0 + 0.25 / window) / params.frequency(edge_band, params.vlow));
    const std::set<int> expected = searched_bands(scaled, channel);
    if (expected != std::set<int>{edge_band - 1}) {
        verdict.fail("the scaled table leaves the keep rule a choice of band " +
                     band_list(expected));
        return;
    }
    verdict.note(format("band %g a quarter count above the channel", edge_band));

    search_and_lock(scaled, m, channel, verdict);
}

// The tuning table scaled so that the band the search must keep runs 0.7 of a count under
// the channel at vlow. A single window reads W whenever no fb edge slips past its
// sampling edge, some 30 % of start phases, so only the two counts half a cycle apart
// keep it from every start.
void count_under_case(const Params& params, int m, Verdict& verdict)
{
    const double channel = channel_frequency(params, m);
    int under_band = -1;
    for (int b = 0; b < band_count; ++b)
        if (params.frequency(b, params.vlow) < channel)
            under_band = b;
    if (under_band < 0 || under_band == band_count - 1) {
        verdict.fail(format("no band pair at vlow around %.4g GHz", channel / 1e9));
        return;
    }

    Params scaled = params;
    scaled.scale_tuning(channel * (1.0 - 0.7 / window) /
                        params.frequency(under_band, params.vlow));
    const std::set<int> expected = searched_bands(scaled, channel);
    if (expected != std::set<int>{under_band}) {
        verdict.fail("the scaled table leaves the keep rule a choice of band " +
                     band_list(expected));
        return;
    }
    verdict.note(format("band %g 0.7 count under the channel", under_band));

    const StartPhases phases{24, 8e-9};
    const PhaseSweep sweep = start_phase_sweep(scaled, m, cold_start_edges / params.fref, phases);
    const auto kept = std::count(sweep.closed.begin(), sweep.closed.end(), under_band);
    verdict.note(format("%g of %g starts closed in band %g", static_cast<double>(kept),
                        static_cast<double>(phases.count), under_band));
    if (kept != phases.count)
        verdict.fail(format("%g of %g starts closed in another band than %g",
                            static_cast<double>(phases.count - kept),
                            static_cast<double>(phases.count), under_band));
    if (sweep.unlocked > 0)
        verdict.fail("a start did not lock: " + sweep.worst.reason);
}

// The reference stops in lock and comes back. The watchdog watches a bit that changes
// every 16 reference cycles, so it must drop locked and open the loop within its quiet
// limit and synchroniser of fb edges after the last reference edge, and the returning
// reference must restart the whole sequence.
void ref_stop_case(const Params& params, Verdict& verdict)
{
    const int m = 3;
    const double outage = 1.5e-6;
    Run run = cold_start(params, m);
    if (!lock_first(run, verdict))
        return;

    LoopModel& model = run.model();
    const double last_fall = model.ref_edges().back() + 0.5 / params.fref;
    model.stop_reference(model.time());

    struct Look {
        double time;
        bool locked;
        bool hold;
        int watchdog;
    };
    std::vector<Look> looks;
    run.run_for_time(outage, [&]() {
        const LogicOutputs out = model.logic().outputs();
        looks.push_back({model.time(), out.locked, out.hold,
                         model.logic().read(address_watchdog)});
    });
    verdict.reference_stopped = true;

    const auto dropped = std::find_if(looks.begin(), looks.end(),
                                      [](const Look& look) { return !look.locked; });
    if (dropped == looks.end()) {
        verdict.fail(format("locked still high %.0f ns after the reference stopped",
                            outage * 1e9));
        return;
    }
    const auto& fb = model.fb_edges();
    const auto quiet_edges = std::count_if(fb.begin(), fb.end(), [&](double t) {
        return t > last_fall && t <= dropped->time;
    });
    verdict.note(format("locked dropped %.0f ns and %g fb edges after the last ref edge",
                        (dropped->time - last_fall) * 1e9, static_cast<double>(quiet_edges)));
    const int latest = watchdog_quiet_limit + watchdog_sync_edges;
    if (quiet_edges > latest)
        verdict.fail(format("locked dropped %g fb edges after the last ref edge, not within %g",
                            static_cast<double>(quiet_edges), latest));
    if (!std::all_of(dropped, looks.end(), [](const Look& look) {
            return !look.locked && look.hold && (look.watchdog & ref_lost_bit);
        }))
        verdict.fail("locked, hold or the ref_lost bit moved during the outage");
    const double parked = model.vi();
    verdict.note(format("vi %.4f V at the end of the outage", parked));
    if (std::abs(parked - params.vlow) > 1e-3)
        verdict.fail(format("vi %.4f V at the end of the outage, not parked at vlow", parked));

    // back again
    const std::size_t back = run.now();
    model.resume_reference(model.time() + 0.3e-9);
    run.run_for(relock_edges);
    verdict.keep(run);
    const auto& edges = run.edges();
    const double channel = channel_frequency(params, m);
    if (!first_where(edges, back, [](const Edge& e) { return e.searching; }))
        verdict.fail("the returning reference did not restart the search");
    check_search(params, edges, back, channel, verdict);
    check_lock(params, edges, back, channel, verdict);
    if ((edges.back().watchdog & ref_lost_bit) || !(edges.back().watchdog & ref_lost_seen_bit))
        verdict.fail(format("WATCHDOG reads %g after the return, not 2", edges.back().watchdog));

    run.write(address_watchdog, ref_lost_seen_bit);
    run.run_for(2);
    if (run.edges().back().watchdog != 0)
        verdict.fail("writing 1 to ref_lost_seen did not clear it");
    if (!run.edges().back().locked)
        verdict.fail("clearing ref_lost_seen disturbed the lock");
}

// A window length written and read back, then a search and lock at the lowest channel,
// whose counts run highest
void window_case(const Params& params, int written, Verdict& verdict)
{
    const int m = 0;
    const double channel = channel_frequency(params, m);
    const int length = std::clamp(written, window_min, window_max);
    Run run(params);
    run.run_to(first_write);

    // out-of-range writes on the way, each read back clamped
    std::vector<int> writes = {written};
    if (written > window_max)
        writes = {200, window_min - 1, 0, 255, written};
    for (int value : writes) {
        run.write(address_window, value);
        run.run_for(1);
        const int read = run.model().logic().read(address_window);
        const int clamped = std::clamp(value, window_min, window_max);
        if (read != clamped)
            verdict.fail(format("W written %g reads %g, not %g", value, read, clamped));
    }

    const std::size_t restart = run.now();
    run.write(address_ctrl, restart_bit | m);
    run.run_to(cold_start_edges);
    verdict.keep(run);
    verdict.note(format("W written %g, used %g", written, length));
    check_search(params, run.edges(), restart + 1, channel, verdict, length);
    check_lock(params, run.edges(), restart + 1, channel, verdict, length);
}

// W lowered from 72 to 64 while the first search window is past 64 cycles. The write
// must restart the sequence, or that window runs until its timer wraps and the count
// wraps with it.
void window_write_case(const Params& params, Verdict& verdict)
{
    const int m = 0;
    const int settle_cycles = 8;
    const int late = 68;
    const double channel = channel_frequency(params, m);
    Run run(params);
    run.run_to(first_write);
    run.write(address_window, window_max);
    run.run_for(1);
    const std::size_t restart = run.now();
    run.write(address_ctrl, restart_bit | m);
    run.run_to(restart + 100);
    const auto settle = first_where(run.edges(), restart + 1, [](const Edge& e) {
        return e.searching;
    });
    if (!settle) {
        verdict.keep(run);
        verdict.fail("the search did not start");
        return;
    }
    run.run_to(*settle + settle_cycles + late);
    const std::size_t written = run.now();
    run.write(address_window, window);
    run.run_to(written + cold_start_edges);
    verdict.keep(run);

    const auto& edges = run.edges();
    verdict.note(format("W written 64 at cycle %g of the first search window",
                        static_cast<double>(written - *settle - settle_cycles)));
    if (run.model().logic().read(address_window) != window)
        verdict.fail("W does not read 64");
    if (edges[written + 1].searching || !edges[written + 1].hold)
        verdict.fail("the write to W did not restart the sequence");
    check_search(params, edges, written + 1, channel, verdict);
    check_lock(params, edges, written + 1, channel, verdict);
}

// Driver

struct Result {
    int cases = 0;
    int failures = 0;
    std::string trace_folder;
    std::vector<std::pair<std::string, std::map<std::string, double>>> figures;
};

void write_trace(const std::string& path, const std::vector<Edge>& edges)
{
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out)
        throw std::runtime_error("cannot write " + path);
    std::fprintf(out, "edge t_ns vi_v band trim m hold searching locked cal_fail count watchdog "
                      "ppm\n");
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const Edge& e = edges[k];
        const double cycles = k > 0 ? e.ring_cycles - edges[k - 1].ring_cycles : 0.0;
        std::fprintf(out, "%zu %.3f %.5f %d %d %d %d %d %d %d %d %d %.1f\n", k, e.time * 1e9,
                     e.vi, e.band, e.trim, e.m, e.hold, e.searching, e.locked, e.cal_fail,
                     e.count, e.watchdog, (cycles / (2.0 * (7 + e.m)) - 1.0) * 1e6);
    }
    std::fclose(out);
}

void run_case(const std::string& name, const std::function<void(Verdict&)>& body, Result& result)
{
    Verdict verdict;
    body(verdict);
    if (!verdict.reference_stopped &&
        first_where(verdict.trace, 0, [](const Edge& e) { return e.watchdog != 0; }))
        verdict.fail("the reference watchdog fired with the reference running");
    ++result.cases;
    if (!verdict.figures.empty())
        result.figures.emplace_back(name, verdict.figures);
    if (!result.trace_folder.empty())
        write_trace(result.trace_folder + "/" + name + ".txt", verdict.trace);
    for (const auto& note : verdict.notes)
        std::fprintf(stderr, "%s: %s\n", name.c_str(), note.c_str());
    if (verdict.faults.empty()) {
        std::printf("case %s: pass\n", name.c_str());
        return;
    }
    ++result.failures;
    std::string reason;
    for (const auto& fault : verdict.faults)
        reason += (reason.empty() ? "" : "; ") + fault;
    std::printf("case %s: FAIL %s\n", name.c_str(), reason.c_str());
    std::fflush(stdout);
}

std::string set_name(const std::string& path)
{
    std::string name = path.substr(path.find_last_of('/') + 1);
    name = name.substr(0, name.find('.'));
    for (const std::string prefix : {"model_", "logic_"})
        if (name.rfind(prefix, 0) == 0)
            name = name.substr(prefix.size());
    return name;
}

void run_set(const std::string& path, Result& result)
{
    const Params params = Params::read(path);
    if (!params.all_bands())
        throw std::runtime_error(path + ": the logic bench needs all 16 bands fitted");
    const std::string set = set_name(path) + ".";

    for (int m = 0; m < 8; ++m)
        run_case(set + "channel_m" + std::to_string(m),
                 [&](Verdict& v) { channel_case(params, m, v); }, result);
    for (int m = 0; m < 8; ++m)
        run_case(set + "start_phases_m" + std::to_string(m),
                 [&](Verdict& v) { start_phase_case(params, m, v); }, result);
    run_case(set + "above_top_band", [&](Verdict& v) { above_top_case(params, v); }, result);
    run_case(set + "vi_railed", [&](Verdict& v) { vi_outside_case(params, true, v); }, result);
    run_case(set + "vi_above_window", [&](Verdict& v) { vi_outside_case(params, false, v); },
             result);
    run_case(set + "band_step", [&](Verdict& v) { band_step_case(params, v); }, result);
    run_case(set + "band_gap", [&](Verdict& v) { band_gap_case(params, v); }, result);
    run_case(set + "band_gap_narrow", [&](Verdict& v) { narrow_gap_case(params, 0.001, v); },
             result);
    run_case(set + "band_gap_narrowest",
             [&](Verdict& v) { narrow_gap_case(params, 0.0001, v); }, result);
    run_case(set + "ref_retune", [&](Verdict& v) { retune_case(params, v); }, result);
    run_case(set + "ref_retune_far", [&](Verdict& v) { far_retune_case(params, v); }, result);
    run_case(set + "ref_retune_far_back",
             [&](Verdict& v) { far_and_back_case(params, false, v); }, result);
    run_case(set + "ref_retune_deep_back",
             [&](Verdict& v) { far_and_back_case(params, true, v); }, result);
    run_case(set + "step_back_early", [&](Verdict& v) { step_back_case(params, 8, v); },
             result);
    run_case(set + "step_back_late",
             [&](Verdict& v) { step_back_case(params, history_windows + 1, v); }, result);
    for (int m = 0; m < 8; ++m)
        run_case(set + "step_up_m" + std::to_string(m),
                 [&](Verdict& v) { step_up_case(params, m, v); }, result);
    run_case(set + "ref_phase_step", [&](Verdict& v) { phase_step_case(params, v); }, result);
    run_case(set + "ref_wander", [&](Verdict& v) { ref_wander_case(params, v); }, result);
    run_case(set + "m_write", [&](Verdict& v) { m_write_case(params, v); }, result);
    run_case(set + "band_override", [&](Verdict& v) { override_case(params, v); }, result);
    run_case(set + "trim_write", [&](Verdict& v) { trim_write_case(params, v); }, result);
    for (int m : {2, 5})
        run_case(set + "count_edge_m" + std::to_string(m),
                 [&](Verdict& v) { count_edge_case(params, m, v); }, result);
    for (int m : {2, 5})
        run_case(set + "count_under_m" + std::to_string(m),
                 [&](Verdict& v) { count_under_case(params, m, v); }, result);
    run_case(set + "ref_stopped", [&](Verdict& v) { ref_stop_case(params, v); }, result);
    run_case(set + "window_max", [&](Verdict& v) { window_case(params, window_max, v); },
             result);
    run_case(set + "window_past_max",
             [&](Verdict& v) { window_case(params, window_max + 1, v); }, result);
    run_case(set + "window_write_in_search",
             [&](Verdict& v) { window_write_case(params, v); }, result);
}

// Per channel and set: the peak over the channel after the close that follows a step up
// in lock, and after a cold start's first close. Then the worst of each figure.
void print_figures(const Result& result)
{
    std::map<std::string, double> worst;
    for (const auto& [name, figures] : result.figures) {
        const std::string set = name.substr(0, name.find('.'));
        const std::string channel = name.substr(name.rfind('_') + 1);
        for (const auto& [figure, value] : figures) {
            if (figure == "overshoot" || figure == "overshoot_cold")
                std::printf("%s_%s_%s_pct = %.3f\n", figure.c_str(), set.c_str(),
                            channel.c_str(), value);
            if (figure == "lock_time_phases")
                std::printf("lock_phases_%s_%s_us = %.3f\n", set.c_str(), channel.c_str(), value);
            const auto found = worst.find(figure);
            if (found == worst.end() || value > found->second)
                worst[figure] = value;
        }
    }
    const std::pair<const char*, const char*> totals[] = {
        {"overshoot", "overshoot_max_pct"},
        {"overshoot_cold", "overshoot_cold_max_pct"},
        {"step_hold_peak", "step_hold_peak_pct"},
        {"relock_time", "relock_max_us"},
        {"lock_time", "lock_time_max_us"},
        {"lock_time_phases", "lock_time_phases_max_us"},
    };
    for (const auto& [figure, printed] : totals)
        if (worst.count(figure))
            std::printf("%s = %.3f\n", printed, worst[figure]);
}

}  // namespace

int main(int argc, char** argv)
{
    Result result;
    std::vector<std::string> sets;
    bool understood = true;
    for (int i = 1; i < argc; ++i) {
        const std::string word = argv[i];
        if (word == "--trace" && i + 1 < argc)
            result.trace_folder = argv[++i];
        else if (word.rfind("--", 0) == 0)
            understood = false;
        else
            sets.push_back(word);
    }
    if (!understood || sets.empty()) {
        std::fputs(usage, stderr);
        return 2;
    }
    try {
        if (!verilated_logic_available())
            throw std::runtime_error("built without rtl/bident_ctrl.sv");
        for (const auto& path : sets)
            run_set(path, result);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "bident-logic-bench: %s\n", error.what());
        return 1;
    }
    print_figures(result);
    std::printf("cases = %d\n", result.cases);
    std::printf("failures = %d\n", result.failures);
    return 0;
}
