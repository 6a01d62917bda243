//------------------------------------------------------------------------------
// flecam_seq_model_top.v    Short-pulse sequencer top for the model bench
//------------------------------------------------------------------------------

module flecam_seq_model_top (
    input  logic [3:0]  din,
    output logic [19:0] dout
);

    logic        pd, short, en, run, pol, busy, done, error;
    logic [11:0] count;

    //--------------------------------------------------------------- 8-packet pulse
    flecam_seq #(
        .COUNT_WIDTH (12),
        .TIMER_WIDTH (8)
    ) sequencer (
        .clk               (din[0]),
        .rst_n             (din[1]),
        .start             (din[2]),
        .pkt               (din[3]),
        .packets           (12'd8),
        .wake_cycles       (8'd4),
        .interphase_cycles (8'd1),
        .drain_cycles      (8'd2),
        .short_cycles      (8'd1),
        .timeout_cycles    (8'd8),
        .pd                (pd),
        .short             (short),
        .en                (en),
        .run               (run),
        .pol               (pol),
        .busy              (busy),
        .done              (done),
        .error             (error),
        .count             (count)
    );

    assign dout = {count, error, done, busy, pol, run, en, short, pd};

endmodule
