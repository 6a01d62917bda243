//------------------------------------------------------------------------------
// flecam_seq.sv    Biphasic pulse sequencer and packet counter
//------------------------------------------------------------------------------

module flecam_seq #(
    parameter int COUNT_WIDTH = 12,
    parameter int TIMER_WIDTH = 8,
    parameter int RATE_LIMIT  = 12
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   pkt,
    input  logic [COUNT_WIDTH-1:0] packets,
    input  logic [TIMER_WIDTH-1:0] wake_cycles,
    input  logic [TIMER_WIDTH-1:0] interphase_cycles,
    input  logic [TIMER_WIDTH-1:0] drain_cycles,
    input  logic [TIMER_WIDTH-1:0] short_cycles,
    input  logic [TIMER_WIDTH-1:0] timeout_cycles,
    output logic                   pd,
    output logic                   short,
    output logic                   en,
    output logic                   run,
    output logic                   pol,
    output logic                   busy,
    output logic                   done,
    output logic                   error,
    output logic [COUNT_WIDTH-1:0] count
);

    typedef enum logic [3:0] {
        SLEEP,
        WAKE,
        RELEASE,
        CATHODIC,
        DRAIN_CATHODIC,
        INTERPHASE,
        ANODIC,
        DRAIN_ANODIC,
        SHORT_ELECTRODE,
        ABORT_OPEN,
        ABORT_SHORT
    } state_t;

    state_t                 state, state_next;
    logic [TIMER_WIDTH-1:0] timer, timer_next;
    logic [TIMER_WIDTH-1:0] idle;
    logic [COUNT_WIDTH-1:0] target_q;

    logic awake_q, released_q, en_q, run_q, pol_q, done_q, error_q;
    logic flag_clear_q, count_clear_q, start_q, window_q;

    logic terminal, terminal_meta, terminal_sync;
    logic overrate, overrate_meta, overrate_sync;
    logic activity_meta, activity_sync;
    logic counting, request, phase, timed_out;

    logic [RATE_LIMIT:1] rate_even, rate_odd;

    //--------------------------------------------------------------- state length
    // A length of zero cycles is taken as one, so that every change of SHORT,
    // EN and POL keeps at least one clock of break before make.
    function automatic logic [TIMER_WIDTH-1:0] last_cycle(input logic [TIMER_WIDTH-1:0] cycles);
        last_cycle = (cycles == '0) ? '0 : cycles - 1'b1;
    endfunction

    //--------------------------------------------------------------- requests
    // A pulse starts on a rising edge of start seen in sleep. An edge during a
    // pulse is dropped, so a start held high never chains a second pulse.
    assign request   = start & ~start_q;
    assign phase     = state == CATHODIC || state == ANODIC;
    assign timed_out = phase && timeout_cycles != '0 && idle == timeout_cycles;

    //--------------------------------------------------------------- next state
    always_comb begin
        state_next = state;
        timer_next = (timer == '0) ? '0 : timer - 1'b1;

        case (state)
            SLEEP:
                if (request && packets != '0) begin
                    state_next = WAKE;
                    timer_next = last_cycle(wake_cycles);
                end
            WAKE:
                if (timer == '0) state_next = RELEASE;
            RELEASE:
                state_next = CATHODIC;
            CATHODIC:
                if (terminal_sync) begin
                    state_next = DRAIN_CATHODIC;
                    timer_next = last_cycle(drain_cycles);
                end
            DRAIN_CATHODIC:
                if (timer == '0) begin
                    state_next = INTERPHASE;
                    timer_next = last_cycle(interphase_cycles);
                end
            INTERPHASE:
                if (timer == '0) state_next = ANODIC;
            ANODIC:
                if (terminal_sync) begin
                    state_next = DRAIN_ANODIC;
                    timer_next = last_cycle(drain_cycles);
                end
            DRAIN_ANODIC:
                if (timer == '0) begin
                    state_next = SHORT_ELECTRODE;
                    timer_next = last_cycle(short_cycles);
                end
            SHORT_ELECTRODE:
                if (timer == '0) state_next = SLEEP;
            ABORT_OPEN: begin
                state_next = ABORT_SHORT;
                timer_next = last_cycle(short_cycles);
            end
            ABORT_SHORT:
                if (timer == '0) state_next = SLEEP;
            default:
                state_next = SLEEP;
        endcase

        // aborts
        // The over-rate synchroniser still holds the last abort through sleep
        // and the first wake cycle, until the count clear reaches it, so wake
        // is left out to keep that from aborting the next pulse.
        if (overrate_sync && state != SLEEP && state != WAKE
                && state != ABORT_OPEN && state != ABORT_SHORT)
            state_next = ABORT_OPEN;
        else if (timed_out && !terminal_sync)
            state_next = ABORT_OPEN;
    end

    //--------------------------------------------------------------- state and control registers
    // PD and SHORT are stored inverted, so that registers that start cleared
    // (as in the cosimulation, before the first clock edge) hold the sleep state.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= SLEEP;
            timer         <= '0;
            target_q      <= '0;
            awake_q       <= 1'b0;
            released_q    <= 1'b0;
            en_q          <= 1'b0;
            run_q         <= 1'b0;
            pol_q         <= 1'b0;
            done_q        <= 1'b0;
            error_q       <= 1'b0;
            flag_clear_q  <= 1'b1;
            count_clear_q <= 1'b1;
            start_q       <= 1'b0;
        end else begin
            state         <= state_next;
            timer         <= timer_next;
            start_q       <= start;
            awake_q       <= state_next != SLEEP;
            released_q    <= !(state_next == SLEEP || state_next == WAKE
                            || state_next == SHORT_ELECTRODE || state_next == ABORT_SHORT);
            en_q          <= state_next == CATHODIC || state_next == ANODIC;
            run_q         <= state_next == CATHODIC || state_next == ANODIC;
            flag_clear_q  <= state_next == WAKE || state_next == INTERPHASE;
            count_clear_q <= state_next == WAKE;

            // POL holds through an abort, so the bridge does not turn while
            // the electrode is being shorted.
            if (state_next != ABORT_OPEN && state_next != ABORT_SHORT)
                pol_q <= state_next == INTERPHASE || state_next == ANODIC
                      || state_next == DRAIN_ANODIC || state_next == SHORT_ELECTRODE;

            if (state == SLEEP && request) target_q <= packets;

            if (state == SLEEP && request) begin
                done_q  <= packets == '0;
                error_q <= 1'b0;
            end else if (state == SHORT_ELECTRODE && state_next == SLEEP) begin
                done_q  <= 1'b1;
            end else if (state_next == ABORT_OPEN) begin
                error_q <= 1'b1;
            end
        end
    end

    //--------------------------------------------------------------- packet counter
    // The counter and the terminal flag are clocked by PKT. Their clears come
    // from the clock domain and are asserted only while RUN is low, when the
    // toggle emits no PKT edge, so the asynchronous clear never meets a PKT edge.
    logic                   count_reset, flag_reset;
    logic                   count_up;
    logic [COUNT_WIDTH-1:0] target, count_step;
    logic                   at_target;

    assign count_reset = count_clear_q | ~rst_n;
    assign flag_reset  = flag_clear_q  | ~rst_n;
    assign count_up    = ~pol_q;
    assign target      = count_up ? target_q : '0;
    assign count_step  = count_up ? count + 1'b1 : count - 1'b1;
    assign at_target   = count == target;
    assign counting    = run_q & ~terminal & ~overrate;

    always_ff @(posedge pkt or posedge count_reset) begin
        if (count_reset)                 count <= '0;
        else if (counting && !at_target) count <= count_step;
    end

    //--------------------------------------------------------------- terminal flag
    always_ff @(posedge pkt or posedge flag_reset) begin
        if (flag_reset)                                          terminal <= 1'b0;
        else if (counting && !at_target && count_step == target) terminal <= 1'b1;
    end

    //--------------------------------------------------------------- rate windows
    // Two thermometer counters take turns, each counting the PKT edges of one
    // clock period while the other is cleared. Only the first stage has a 1 on
    // its input when its clear releases, so a PKT edge at the release can only
    // decide whether that one edge is counted.
    logic clear_even, clear_odd;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) window_q <= 1'b0;
        else        window_q <= ~window_q;
    end

    assign clear_even = window_q  | ~rst_n;
    assign clear_odd  = ~window_q | ~rst_n;

    always_ff @(posedge pkt or posedge clear_even) begin
        if (clear_even)    rate_even <= '0;
        else if (counting) rate_even <= {rate_even[RATE_LIMIT-1:1], 1'b1};
    end

    always_ff @(posedge pkt or posedge clear_odd) begin
        if (clear_odd)     rate_odd <= '0;
        else if (counting) rate_odd <= {rate_odd[RATE_LIMIT-1:1], 1'b1};
    end

    //--------------------------------------------------------------- over-rate flag
    // Set by the edge after RATE_LIMIT counted edges of one clock period. It
    // drops EN and RUN at once, because a shorted electrode runs through a
    // whole phase in under three clock periods.
    always_ff @(posedge pkt or posedge count_reset) begin
        if (count_reset) overrate <= 1'b0;
        else if (counting && (rate_even[RATE_LIMIT] || rate_odd[RATE_LIMIT])) overrate <= 1'b1;
    end

    //--------------------------------------------------------------- synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            terminal_meta <= 1'b0;
            terminal_sync <= 1'b0;
        end else if (flag_clear_q) begin
            terminal_meta <= 1'b0;
            terminal_sync <= 1'b0;
        end else begin
            terminal_meta <= terminal;
            terminal_sync <= terminal_meta;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            overrate_meta <= 1'b0;
            overrate_sync <= 1'b0;
        end else if (count_clear_q) begin
            overrate_meta <= 1'b0;
            overrate_sync <= 1'b0;
        end else begin
            overrate_meta <= overrate;
            overrate_sync <= overrate_meta;
        end
    end

    // The window that ends at this edge is sampled just before its clear.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            activity_meta <= 1'b0;
            activity_sync <= 1'b0;
        end else begin
            activity_meta <= window_q ? rate_odd[1] : rate_even[1];
            activity_sync <= activity_meta;
        end
    end

    //--------------------------------------------------------------- timeout
    // Clock periods of a phase without a counted packet, as seen through the
    // activity synchroniser, so the abort comes two clocks after the count.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                          idle <= '0;
        else if (!phase || activity_sync)    idle <= '0;
        else if (idle != '1)                 idle <= idle + 1'b1;
    end

    //--------------------------------------------------------------- outputs
    // EN and RUN fall with the terminal and over-rate flags themselves,
    // without waiting for a clock edge, so the drain of TOP after the last
    // packet is never counted.
    assign en    = en_q  & ~terminal & ~overrate;
    assign run   = run_q & ~terminal & ~overrate;
    assign pd    = ~awake_q;
    assign short = ~released_q;
    assign pol   = pol_q;
    assign busy  = awake_q;
    assign done  = done_q;
    assign error = error_q;

endmodule
