// Event-driven model of the bident-ring loop
#pragma once

#include <cstdint>
#include <memory>
#include <optional>
#include <vector>

#include "control_logic.hpp"
#include "params.hpp"

namespace bident {

// State at one rising ref edge, taken before the edge acts
struct RefSample {
    double time = 0.0;
    double vi = 0.0;
    double ring_cycles = 0.0;   // ring cycles since the model started
    int band = 0;
    int m = 0;
    bool hold = true;
    bool locked = false;
    bool cal_fail = false;
};

struct Codes {
    int band = 8;
    int trim = 3;
    int m = 7;
    bool hold = false;
};

class LoopModel {
public:
    explicit LoopModel(Params params);

    const Params& params() const { return params_; }

    // Preset mode: codes set directly, no logic acting, the model starts at start
    void preset(const Codes& codes, double vi, double start = 0.0);
    void set_codes(const Codes& codes);

    // Ring phase such that the divider's next fb edge leaves at fb_time.
    // Call after preset and before the first run.
    void align_fb(double fb_time);

    // Logic mode: outputs drive the codes from here on
    void attach_logic(std::unique_ptr<ControlLogic> logic);
    bool has_logic() const { return logic_ != nullptr; }
    ControlLogic& logic();

    // Cold start: vi at 0, rst_n low for reset_cycles reference cycles
    void cold_start(int reset_cycles = 4);

    // Register write on the first rising ref edge at or after time
    void write_register(double time, int address, int data);
    int read_register(int address);

    // Reference. A phase step moves every ref edge after time earlier by
    // step, so fb lags by step afterwards. Frequency changes keep the phase.
    void set_first_reference(double time);
    void phase_step(double time, double step);
    void frequency_change(double time, double fref);
    void phase_modulation(double start, double amplitude, double frequency);
    // No rising ref edge at or after stop until resume_reference, whose time is the
    // first edge after the gap; the edges then run on from there at the same rate.
    void stop_reference(double time);
    void resume_reference(double time);

    void run_until(double time);

    // Present state
    double time() const { return time_; }
    double vi() const { return vi_; }
    double ring_frequency() const;
    Codes codes() const { return codes_; }
    bool locked() const;
    bool cal_fail() const;
    int divide_ratio() const { return 2 * (7 + codes_.m); }

    // Record of the run
    const std::vector<RefSample>& ref_samples() const { return ref_samples_; }
    const std::vector<double>& ref_edges() const { return ref_edges_; }
    const std::vector<double>& fb_edges() const { return fb_edges_; }
    // Nominal time of each ref edge, without steps and modulation
    const std::vector<double>& ref_nominal() const { return ref_nominal_; }

private:
    struct Interval;

    double next_nominal() const;
    double next_ref_edge() const;
    void advance(double until);
    void integrate(double duration);
    Interval interval() const;
    double phase_gain(const Interval& in, double duration) const;
    double rate(const Interval& in, double t) const;
    void on_ref_rise();
    void on_ref_fall();
    void on_fb_edge();
    void detector_reset_check();
    void apply_logic_outputs();
    double pump_sign() const;
    double cycles_to_divider() const;

    Params params_;
    Codes codes_;
    std::unique_ptr<ControlLogic> logic_;

    // analog state
    double time_ = 0.0;
    double vi_ = 0.0;
    double x_ = 0.0;                 // proportional current through the vr pole
    std::int64_t whole_cycles_ = 0;  // ring phase, whole cycles
    double fraction_ = 0.0;          // and the fraction, in [0, 1)
    std::int64_t divider_target_ = 0;
    std::vector<double> fb_pending_;

    // detector
    bool up_ = false;
    bool dn_ = false;
    double up_clear_ = -1.0;
    double dn_clear_ = -1.0;

    // reference
    double fref_ = 250e6;
    double ref_anchor_time_ = 0.0;      // nominal time of edge ref_anchor_index_
    std::int64_t ref_anchor_index_ = 0;
    std::int64_t ref_index_ = 0;        // index of the next rising edge
    double ref_shift_ = 0.0;
    double ref_fall_ = -1.0;
    struct Step { double time; double step; };
    struct Retune { double time; double fref; };
    std::vector<Step> steps_;
    std::vector<Retune> retunes_;
    double modulation_start_ = 0.0;
    double modulation_amplitude_ = 0.0;
    double modulation_frequency_ = 0.0;
    double ref_stop_ = -1.0;
    double ref_resume_ = -1.0;
    bool vi_lo_ = false;
    bool vi_hi_ = false;

    // logic
    struct Write { double time; int address; int data; };
    std::vector<Write> writes_;
    double reset_release_ = -1.0;

    std::vector<RefSample> ref_samples_;
    std::vector<double> ref_edges_;
    std::vector<double> ref_nominal_;
    std::vector<double> fb_edges_;
};

}  // namespace bident
