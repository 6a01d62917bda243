//------------------------------------------------------------------------------
// sequencer_model.cpp    Reference model of the pulse sequencer
//------------------------------------------------------------------------------

#include "sequencer_model.h"

//------------------------------------------------------------------ step table
SequencerModel::StepLevels SequencerModel::levels(Step step)
{
    switch (step) {
    case Step::sleep:           return {true,  true,  false, false};
    case Step::wake:            return {false, true,  false, false};
    case Step::release:         return {false, false, false, false};
    case Step::cathodic:        return {false, false, true,  false};
    case Step::drain_cathodic:  return {false, false, false, false};
    case Step::interphase:      return {false, false, false, true};
    case Step::anodic:          return {false, false, true,  true};
    case Step::drain_anodic:    return {false, false, false, true};
    case Step::short_electrode: return {false, true,  false, true};
    case Step::abort_open:      return {false, false, false, false};
    case Step::abort_short:     return {false, true,  false, false};
    }
    return {true, true, false, false};
}

//------------------------------------------------------------------ reset
void SequencerModel::reset()
{
    *this = SequencerModel();
}

bool SequencerModel::counting() const
{
    return in_phase(step_) && !terminal_ && !overrate_;
}

void SequencerModel::enter(Step next, int cycles)
{
    bool aborting = next == Step::abort_open || next == Step::abort_short;
    if (!aborting) pol_ = levels(next).pol;
    step_ = next;
    left_ = length(cycles);
}

//------------------------------------------------------------------ clock edge
void SequencerModel::clock_rise(bool start, const SequencerSettings &settings)
{
    bool request = start && !start_before_;
    start_before_ = start;

    // what the state machine sees before this edge
    bool terminal_known = terminal_seen_[1];
    bool overrate_known = overrate_seen_[1];
    bool activity_known = activity_seen_[1];
    bool phase          = in_phase(step_);
    bool timed_out      = phase && settings.timeout_cycles > 0 && idle_ == settings.timeout_cycles;
    bool flag_cleared   = step_ == Step::wake || step_ == Step::interphase;
    bool count_cleared  = step_ == Step::wake;

    // synchronisers
    terminal_seen_[1] = flag_cleared ? false : terminal_seen_[0];
    terminal_seen_[0] = flag_cleared ? false : terminal_;
    overrate_seen_[1] = count_cleared ? false : overrate_seen_[0];
    overrate_seen_[0] = count_cleared ? false : overrate_;
    activity_seen_[1] = activity_seen_[0];
    activity_seen_[0] = window_count_[even_window_ ? 0 : 1] > 0;

    idle_ = (!phase || activity_known) ? 0 : (idle_ < idle_limit ? idle_ + 1 : idle_);

    // the window that ended is cleared, the other one counts
    window_count_[even_window_ ? 0 : 1] = 0;
    even_window_ = !even_window_;

    // steps
    Step before = step_;
    bool active = step_ != Step::sleep && step_ != Step::wake
               && step_ != Step::abort_open && step_ != Step::abort_short;
    bool aborts = (overrate_known && active)
               || (timed_out && !terminal_known);

    if (aborts) {
        enter(Step::abort_open, 1);
        error_ = true;
    } else {
        switch (step_) {
        case Step::sleep:
            if (request) {
                target_ = settings.packets;
                error_  = false;
                done_   = settings.packets == 0;
                if (settings.packets != 0) enter(Step::wake, settings.wake_cycles);
            }
            break;
        case Step::wake:
            if (--left_ == 0) enter(Step::release, 1);
            break;
        case Step::release:
            enter(Step::cathodic, 1);
            break;
        case Step::cathodic:
            if (terminal_known) enter(Step::drain_cathodic, settings.drain_cycles);
            break;
        case Step::drain_cathodic:
            if (--left_ == 0) enter(Step::interphase, settings.interphase_cycles);
            break;
        case Step::interphase:
            if (--left_ == 0) enter(Step::anodic, 1);
            break;
        case Step::anodic:
            if (terminal_known) enter(Step::drain_anodic, settings.drain_cycles);
            break;
        case Step::drain_anodic:
            if (--left_ == 0) enter(Step::short_electrode, settings.short_cycles);
            break;
        case Step::short_electrode:
            if (--left_ == 0) {
                enter(Step::sleep, 1);
                done_ = true;
            }
            break;
        case Step::abort_open:
            enter(Step::abort_short, settings.short_cycles);
            break;
        case Step::abort_short:
            if (--left_ == 0) enter(Step::sleep, 1);
            break;
        }
    }
    (void)before;

    // clears from the new step
    if (step_ == Step::wake || step_ == Step::interphase) terminal_ = false;
    if (step_ == Step::wake) {
        count_    = 0;
        overrate_ = false;
    }
}

//------------------------------------------------------------------ packet edge
void SequencerModel::pkt_rise()
{
    if (!counting()) return;

    bool anodic = pol_;
    int  end    = anodic ? 0 : target_;
    int &window = window_count_[even_window_ ? 0 : 1];

    if (window >= rate_limit) overrate_ = true;
    if (window < rate_limit) ++window;

    if (count_ != end) {
        count_ += anodic ? -1 : 1;
        if (count_ == end) terminal_ = true;
    }
}

//------------------------------------------------------------------ outputs
SequencerOutputs SequencerModel::outputs() const
{
    StepLevels now     = levels(step_);
    bool       stopped = terminal_ || overrate_;
    return {
        now.pd,
        now.short_electrode,
        now.enabled && !stopped,
        now.enabled && !stopped,
        pol_,
        !now.pd,
        done_,
        error_,
        count_,
    };
}
