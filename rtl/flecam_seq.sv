//------------------------------------------------------------------------------
// flecam_seq.sv    Biphasic pulse sequencer and packet counter
//------------------------------------------------------------------------------

module flecam_seq #(
    parameter int COUNT_WIDTH = 12,
    parameter int TIMER_WIDTH = 8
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
        SHORT_ELECTRODE
    } state_t;

    state_t                 state, state_next;
    logic [TIMER_WIDTH-1:0] timer, timer_next;

    logic awake_q, released_q, en_q, run_q, pol_q, done_q;
    logic flag_clear_q, count_clear_q;

    logic terminal, terminal_meta, terminal_sync;
    logic counting;

    //--------------------------------------------------------------- state length
    // A length of zero cycles is taken as one, so that every change of SHORT,
    // EN and POL keeps at least one clock of break before make.
    function automatic logic [TIMER_WIDTH-1:0] last_cycle(input logic [TIMER_WIDTH-1:0] cycles);
        return (cycles == '0) ? '0 : cycles - 1'b1;
    endfunction

    //--------------------------------------------------------------- next state
    always_comb begin
        state_next = state;
        timer_next = (timer == '0) ? '0 : timer - 1'b1;

        case (state)
            SLEEP:
                if (start && packets != '0) begin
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
            default:
                state_next = SLEEP;
        endcase
    end

    //--------------------------------------------------------------- state and control registers
    // PD and SHORT are stored inverted, so that registers that start cleared
    // (as in the cosimulation, before the first clock edge) hold the sleep state.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= SLEEP;
            timer         <= '0;
            awake_q       <= 1'b0;
            released_q    <= 1'b0;
            en_q          <= 1'b0;
            run_q         <= 1'b0;
            pol_q         <= 1'b0;
            done_q        <= 1'b0;
            flag_clear_q  <= 1'b1;
            count_clear_q <= 1'b1;
        end else begin
            state         <= state_next;
            timer         <= timer_next;
            awake_q       <= state_next != SLEEP;
            released_q    <= !(state_next == SLEEP || state_next == WAKE || state_next == SHORT_ELECTRODE);
            en_q          <= state_next == CATHODIC || state_next == ANODIC;
            run_q         <= state_next == CATHODIC || state_next == ANODIC;
            pol_q         <= state_next == INTERPHASE || state_next == ANODIC
                          || state_next == DRAIN_ANODIC || state_next == SHORT_ELECTRODE;
            flag_clear_q  <= state_next == WAKE || state_next == INTERPHASE;
            count_clear_q <= state_next == WAKE;

            if (state == SHORT_ELECTRODE && state_next == SLEEP) done_q <= 1'b1;
            else if (state_next == WAKE)                           done_q <= 1'b0;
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
    assign target      = count_up ? packets : '0;
    assign count_step  = count_up ? count + 1'b1 : count - 1'b1;
    assign at_target   = count == target;
    assign counting    = run_q & ~terminal;

    always_ff @(posedge pkt or posedge count_reset) begin
        if (count_reset)                 count <= '0;
        else if (counting && !at_target) count <= count_step;
    end

    //--------------------------------------------------------------- terminal flag
    always_ff @(posedge pkt or posedge flag_reset) begin
        if (flag_reset)                                          terminal <= 1'b0;
        else if (counting && !at_target && count_step == target) terminal <= 1'b1;
    end

    //--------------------------------------------------------------- flag synchroniser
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

    //--------------------------------------------------------------- outputs
    // EN and RUN fall with the terminal flag itself, without waiting for a
    // clock edge, so the drain of TOP after the last packet is never counted.
    assign en    = en_q  & ~terminal;
    assign run   = run_q & ~terminal;
    assign pd    = ~awake_q;
    assign short = ~released_q;
    assign pol   = pol_q;
    assign busy  = awake_q;
    assign done  = done_q;
    assign error = 1'b0;

endmodule
