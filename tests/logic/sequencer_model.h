//------------------------------------------------------------------------------
// sequencer_model.h    Reference model of the pulse sequencer
//------------------------------------------------------------------------------

#pragma once

#include <cstdint>

struct SequencerSettings {
    int packets           = 64;
    int wake_cycles       = 4;
    int interphase_cycles = 2;
    int drain_cycles      = 2;
    int short_cycles      = 4;
    int timeout_cycles    = 8;
};

struct SequencerOutputs {
    bool pd, short_electrode, en, run, pol, busy, done, error;
    int  count;

    bool operator==(const SequencerOutputs &other) const = default;
};

// Written from the sequence table and the timing rules of the design note,
// not from the RTL: a step list with lengths, a packet counter that moves on
// PKT, and the clock-domain view of each PKT-domain flag delayed by the
// two-flop synchronisers.
class SequencerModel {
public:
    enum class Step {
        sleep, wake, release, cathodic, drain_cathodic, interphase,
        anodic, drain_anodic, short_electrode, abort_open, abort_short
    };

    static constexpr int count_limit = 4095;
    static constexpr int rate_limit  = 12;
    static constexpr int idle_limit  = 255;

    void reset();
    void clock_rise(bool start, const SequencerSettings &settings);
    void pkt_rise();
    SequencerOutputs outputs() const;

    Step step() const { return step_; }
    bool counting() const;

private:
    struct StepLevels {
        bool pd, short_electrode, enabled, pol;
    };
    static StepLevels levels(Step step);
    static bool in_phase(Step step) { return step == Step::cathodic || step == Step::anodic; }
    static int length(int cycles) { return cycles < 1 ? 1 : cycles; }

    void enter(Step next, int cycles);

    // clock domain
    Step step_        = Step::sleep;
    int  left_        = 0;
    int  target_      = 0;
    int  idle_        = 0;
    bool pol_         = false;
    bool done_        = false;
    bool error_       = false;
    bool start_before_ = false;
    bool even_window_ = true;

    // delayed views of the PKT domain
    bool terminal_seen_[2] = {false, false};
    bool overrate_seen_[2] = {false, false};
    bool activity_seen_[2] = {false, false};

    // PKT domain
    int  count_       = 0;
    bool terminal_    = false;
    bool overrate_    = false;
    int  window_count_[2] = {0, 0};
};
