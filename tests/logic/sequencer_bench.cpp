//------------------------------------------------------------------------------
// sequencer_bench.cpp    Self-checking sequencer testbench under Verilator
//------------------------------------------------------------------------------

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vflecam_seq.h"
#include "verilated.h"
#include "sequencer_model.h"

//------------------------------------------------------------------ timing
// Times are in picoseconds. The clock is the bench's 20 MHz.
constexpr int64_t clock_period = 50000;
constexpr int64_t pkt_width    = 2000;
constexpr int64_t clock_guard  = 100;

//------------------------------------------------------------------ cases
enum class Ending { complete, abort, asleep, still_running };

struct Case {
    std::string       name;
    SequencerSettings settings;
    int64_t           period_min   = 8000;
    int64_t           period_max   = 35000;
    double            jitter       = 0.03;
    int               after_terminal = 0;    // PKT edges sent after each terminal edge
    int               stop_after   = -1;     // the electrode opens after this many packets
    int64_t           pause_at     = -1;     // packet after which PKT pauses
    int64_t           pause_length = 0;
    bool              start_during = false;  // start edges while the pulse runs
    bool              start_held   = false;  // start stays high to the end
    int               counted_max  = -1;     // an abort must come within this many packets
    Ending            ending       = Ending::complete;
};

struct Electrode {
    int64_t period      = 0;
    double  jitter      = 0;
    int64_t last_rise   = -1;
    int64_t next_rise   = -1;
    int64_t next_fall   = -1;
    int     sent        = 0;
    int     extra_left  = 0;
    bool    run_before  = false;
};

//------------------------------------------------------------------ bench
class Bench {
public:
    explicit Bench(uint32_t seed) : random_(seed)
    {
        context_ = std::make_unique<VerilatedContext>();
        dut_     = std::make_unique<Vflecam_seq>(context_.get());
    }

    int  run_case(const Case &test);
    void power_up();

private:
    void apply(const SequencerSettings &settings, bool start);
    void compare(const Case &test, int64_t now, const char *event);
    void check_rules(const Case &test, int64_t now, bool at_clock);
    void fail(const Case &test, int64_t now, const std::string &what);
    SequencerOutputs dut_outputs() const;
    int64_t draw(int64_t low, int64_t high);
    int64_t away_from_clock(int64_t when) const;

    std::mt19937_64                     random_;
    std::unique_ptr<VerilatedContext>   context_;
    std::unique_ptr<Vflecam_seq>        dut_;
    SequencerModel                      model_;
    int64_t                             time_ = 0;
    int64_t                             next_clock_ = clock_period / 2;
    int                                 case_failures_ = 0;
public:
    int64_t                             pkt_edges_ = 0, clock_edges_ = 0, aborts_ = 0;
private:
    SequencerOutputs                    before_ {};
};

int64_t Bench::draw(int64_t low, int64_t high)
{
    return std::uniform_int_distribution<int64_t>(low, high)(random_);
}

// A zero-delay simulation orders a PKT edge and a clock edge at the same
// instant arbitrarily, so PKT edges are kept 0.1 ns away from clock edges.
int64_t Bench::away_from_clock(int64_t when) const
{
    int64_t phase = when % (clock_period / 2);
    if (phase < clock_guard) return when + clock_guard;
    if (phase > clock_period / 2 - clock_guard) return when + 2 * clock_guard;
    return when;
}

void Bench::apply(const SequencerSettings &settings, bool start)
{
    dut_->packets           = settings.packets;
    dut_->wake_cycles       = settings.wake_cycles;
    dut_->interphase_cycles = settings.interphase_cycles;
    dut_->drain_cycles      = settings.drain_cycles;
    dut_->short_cycles      = settings.short_cycles;
    dut_->timeout_cycles    = settings.timeout_cycles;
    dut_->start             = start;
}

SequencerOutputs Bench::dut_outputs() const
{
    return {bool(dut_->pd), bool(dut_->__SYM__short), bool(dut_->en), bool(dut_->run), bool(dut_->pol),
            bool(dut_->busy), bool(dut_->done), bool(dut_->error), int(dut_->count)};
}

void Bench::fail(const Case &test, int64_t now, const std::string &what)
{
    if (case_failures_ < 3)
        std::printf("  %s at %.3f us: %s\n", test.name.c_str(), now * 1e-6, what.c_str());
    ++case_failures_;
}

static std::string describe(const SequencerOutputs &o)
{
    char text[160];
    std::snprintf(text, sizeof text, "pd %d short %d en %d run %d pol %d busy %d done %d error %d count %d",
                  o.pd, o.short_electrode, o.en, o.run, o.pol, o.busy, o.done, o.error, o.count);
    return text;
}

void Bench::compare(const Case &test, int64_t now, const char *event)
{
    SequencerOutputs seen = dut_outputs(), expected = model_.outputs();
    if (!(seen == expected))
        fail(test, now, std::string("after ") + event + ", RTL " + describe(seen) + ", model " + describe(expected));
}

//------------------------------------------------------------------ sequence rules
// Checked on the RTL alone: no bridge change without a clock of break.
void Bench::check_rules(const Case &test, int64_t now, bool at_clock)
{
    SequencerOutputs o = dut_outputs();
    if (o.en && o.short_electrode) fail(test, now, "EN and SHORT together");
    if (o.run != o.en)             fail(test, now, "RUN apart from EN");
    if (o.pd && !o.short_electrode) fail(test, now, "asleep with the electrode open");
    if (o.pol != before_.pol && (o.en || before_.en)) fail(test, now, "POL moved with EN closed");
    if (at_clock) {
        if (o.en && !before_.en && before_.short_electrode)   fail(test, now, "EN closed on the edge that opened SHORT");
        if (o.short_electrode && !before_.short_electrode && before_.en)
            fail(test, now, "SHORT closed on the edge that opened EN");
    }
    if (!at_clock && o.en && !before_.en) fail(test, now, "EN closed on a PKT edge");
    before_ = o;
}

//------------------------------------------------------------------ power-up
void Bench::power_up()
{
    SequencerSettings idle;
    apply(idle, false);
    dut_->clk   = 0;
    dut_->pkt   = 0;
    dut_->rst_n = 0;
    dut_->eval();
    for (int edge = 0; edge < 4; ++edge) {
        dut_->clk = !dut_->clk;
        dut_->eval();
    }
    dut_->rst_n = 1;
    dut_->eval();
    model_.reset();
    time_       = 4 * clock_period;
    next_clock_ = time_ + clock_period / 2;
    before_     = dut_outputs();
}

//------------------------------------------------------------------ one case
int Bench::run_case(const Case &test)
{
    case_failures_ = 0;

    Electrode electrode;
    electrode.period = draw(test.period_min, test.period_max);
    electrode.jitter = test.jitter;

    // start on a random clock, a few clocks from now
    int64_t start_rise = time_ + draw(2, 6) * clock_period;
    int64_t start_fall = test.start_held ? INT64_MAX : start_rise + draw(1, 3) * clock_period;
    int64_t limit      = start_rise + 400 * clock_period
                       + int64_t(test.settings.packets) * 2 * (electrode.period + 2000) + test.pause_length;
    int64_t paused_until = -1;
    int     clocks_after_end = -1;
    int     counted_cathodic = 0, counted_anodic = 0;
    bool    started = false, ended = false, aborted = false;
    std::vector<int64_t> extra_starts;

    if (test.start_during) {
        for (int index = 0; index < 4; ++index)
            extra_starts.push_back(start_rise + draw(8, 40) * clock_period);
        std::sort(extra_starts.begin(), extra_starts.end());
    }

    while (time_ < limit) {
        bool    clock_next = true;
        int64_t now        = next_clock_;
        if (electrode.next_fall >= 0 && electrode.next_fall < now) { now = electrode.next_fall; clock_next = false; }
        if (electrode.next_rise >= 0 && electrode.next_rise < now) { now = electrode.next_rise; clock_next = false; }
        time_ = now;

        if (clock_next) {
            bool start = (now >= start_rise && now < start_fall);
            for (int64_t when : extra_starts)
                if (now >= when && now < when + clock_period) start = true;
            dut_->clk = !dut_->clk;
            apply(test.settings, start);
            if (dut_->clk) {
                ++clock_edges_;
                model_.clock_rise(start, test.settings);
                dut_->eval();
                compare(test, now, "clock edge");
                check_rules(test, now, true);
                if (dut_->busy) started = true;
                if (started && !dut_->busy && !ended) { ended = true; clocks_after_end = 0; aborted = dut_->error; }
                if (ended && ++clocks_after_end > 6) break;
                if (test.settings.packets == 0 && now > start_rise + 4 * clock_period) break;
            } else {
                dut_->eval();
            }
            next_clock_ += clock_period / 2;
        } else if (now == electrode.next_rise) {
            bool counting = model_.counting();
            if (counting && !dut_->pol) ++counted_cathodic;
            if (counting && dut_->pol)  ++counted_anodic;
            dut_->pkt = 1;
            model_.pkt_rise();
            dut_->eval();
            compare(test, now, "PKT edge");
            check_rules(test, now, false);
            ++electrode.sent;
            ++pkt_edges_;
            electrode.last_rise = now;
            int64_t width   = std::min<int64_t>(pkt_width, electrode.period / 2);
            electrode.next_fall = now + width;
            electrode.next_rise = -1;
        } else {
            dut_->pkt = 0;
            dut_->eval();
            electrode.next_fall = -1;
        }

        // the electrode: PKT edges while RUN is high, and the test's extra ones
        bool run = dut_->run;
        bool open = test.stop_after >= 0 && electrode.sent >= test.stop_after;
        if (run && !electrode.run_before && electrode.next_rise < 0 && !open) {
            // random phase of the first packet against the clock
            electrode.next_rise = away_from_clock(time_ + draw(electrode.period / 2, electrode.period + clock_period));
        } else if (!run && electrode.run_before) {
            electrode.extra_left = test.after_terminal;
            electrode.next_rise  = -1;
        }
        electrode.run_before = run;

        bool pkt_low = electrode.next_fall < 0 && !dut_->pkt;
        if (pkt_low && electrode.next_rise < 0) {
            if (test.pause_at >= 0 && electrode.sent == test.pause_at && paused_until < 0)
                paused_until = time_ + test.pause_length;
            int64_t step = int64_t(electrode.period * (1.0 + electrode.jitter
                                   * std::uniform_real_distribution<double>(-1, 1)(random_)));
            if (run && !open) {
                int64_t when = std::max(electrode.last_rise + step, time_ + 1);
                if (paused_until > time_) when = paused_until;
                electrode.next_rise = away_from_clock(when);
            } else if (!run && electrode.extra_left > 0) {
                --electrode.extra_left;
                electrode.next_rise = away_from_clock(time_ + draw(3000, 40000));
            }
        }
    }

    // outcome
    if (aborted) ++aborts_;
    SequencerOutputs last = dut_outputs();
    switch (test.ending) {
    case Ending::complete:
        if (!ended || aborted || !last.done || last.count != 0)
            fail(test, time_, "pulse did not complete: " + describe(last));
        if (counted_cathodic != test.settings.packets || counted_anodic != test.settings.packets)
            fail(test, time_, "counted " + std::to_string(counted_cathodic) + " and "
                              + std::to_string(counted_anodic) + " packets");
        break;
    case Ending::abort:
        if (!ended || !aborted || last.done || !last.short_electrode || !last.pd)
            fail(test, time_, "pulse not aborted: " + describe(last));
        if (test.counted_max >= 0 && (counted_cathodic <= SequencerModel::rate_limit
                                      || counted_cathodic + counted_anodic > test.counted_max))
            fail(test, time_, "aborted after " + std::to_string(counted_cathodic) + " and "
                              + std::to_string(counted_anodic) + " packets");
        break;
    case Ending::asleep:
        if (started || !last.done || last.error)
            fail(test, time_, "zero target not refused with done: " + describe(last));
        break;
    case Ending::still_running:
        break;
    }
    if (!ended && test.ending != Ending::asleep)
        fail(test, time_, "no return to sleep");

    // A case left running or out of step with the model is brought back by a
    // reset, so that one miss does not spill into the cases after it.
    if (!ended || case_failures_) power_up();

    return case_failures_ ? 1 : 0;
}

//------------------------------------------------------------------ case list
static std::vector<Case> case_list(std::mt19937_64 &random)
{
    auto pick = [&](int low, int high) { return std::uniform_int_distribution<int>(low, high)(random); };
    std::vector<Case> cases;

    // healthy pulses over the packet period range
    for (int index = 0; index < 300; ++index) {
        Case test;
        test.name = "healthy_" + std::to_string(index);
        test.settings.packets           = index % 4 == 0 ? pick(1, 200) : 64;
        test.settings.wake_cycles       = pick(0, 6);
        test.settings.interphase_cycles = pick(0, 4);
        test.settings.drain_cycles      = pick(0, 3);
        test.settings.short_cycles      = pick(0, 5);
        test.after_terminal             = index % 3 == 0 ? pick(1, 3) : 0;
        cases.push_back(test);
    }

    // the shortest healthy period, and the edge of the rate limit
    for (int64_t period : {6100, 4200}) {
        Case test;
        test.name       = "fast_" + std::to_string(period) + "ps";
        test.period_min = test.period_max = period;
        test.jitter     = 0;
        cases.push_back(test);
    }

    // over-rate: shorted and low-impedance electrodes, each followed by a
    // healthy pulse. Below 50 ns / 13 every full clock period holds more than
    // 12 packets, so the abort must come in the first or second one.
    for (int64_t period : {1800, 2500, 3000, 3700, 4000}) {
        for (int repeat = 0; repeat < 4; ++repeat) {
            Case test;
            test.name       = "overrate_" + std::to_string(period) + "ps_" + std::to_string(repeat);
            test.period_min = test.period_max = period;
            test.jitter     = 0;
            test.ending     = Ending::abort;
            if (period * (2 * SequencerModel::rate_limit + 2) <= 2 * clock_period)
                test.counted_max = 2 * SequencerModel::rate_limit + 1;
            cases.push_back(test);

            Case next;
            next.name = "healthy_after_" + test.name;
            cases.push_back(next);
        }
    }

    // timeout: an open electrode from the start and in either phase
    for (int stop : {0, 1, 30, 64, 100}) {
        Case test;
        test.name       = "timeout_after_" + std::to_string(stop);
        test.stop_after = stop;
        test.ending     = Ending::abort;
        cases.push_back(test);
    }
    {
        Case test;
        test.name                    = "timeout_short_setting";
        test.settings.timeout_cycles = 3;
        test.stop_after              = 10;
        test.ending                  = Ending::abort;
        cases.push_back(test);
    }
    {
        Case test;
        test.name                    = "timeout_disabled_pause";
        test.settings.timeout_cycles = 0;
        test.pause_at                = 20;
        test.pause_length            = 30 * clock_period;
        cases.push_back(test);
    }
    {
        Case test;
        test.name         = "pause_within_timeout";
        test.period_min   = test.period_max = 30000;
        test.pause_at     = 40;
        test.pause_length = 4 * clock_period;
        cases.push_back(test);
    }

    // start while busy, start held, and the odd targets
    {
        Case test;
        test.name         = "start_during_pulse";
        test.start_during = true;
        cases.push_back(test);
    }
    {
        Case test;
        test.name       = "start_held";
        test.start_held = true;
        cases.push_back(test);
    }
    {
        Case test;
        test.name             = "target_0";
        test.settings.packets = 0;
        test.ending           = Ending::asleep;
        cases.push_back(test);
    }
    for (int packets : {1, 4095}) {
        Case test;
        test.name             = "target_" + std::to_string(packets);
        test.settings.packets = packets;
        test.after_terminal   = 2;
        cases.push_back(test);
    }
    return cases;
}

//------------------------------------------------------------------ main
int main(int argc, char **argv)
{
    Verilated::commandArgs(argc, argv);

    // fixed seed
    std::mt19937_64 random(20261);
    Bench bench(20262);
    bench.power_up();

    std::vector<Case> cases = case_list(random);
    int failures = 0;
    for (const Case &test : cases) {
        int failed = bench.run_case(test);
        if (failed) std::printf("miss: %s\n", test.name.c_str());
        failures += failed;
    }

    if (cases.empty() || bench.clock_edges_ == 0) return 1;
    std::printf("cases = %zu\n", cases.size());
    std::printf("clock_edges = %lld\n", (long long)bench.clock_edges_);
    std::printf("pkt_edges = %lld\n", (long long)bench.pkt_edges_);
    std::printf("aborts = %lld\n", (long long)bench.aborts_);
    std::printf("failures = %d\n", failures);
    return 0;
}
