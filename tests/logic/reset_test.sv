//------------------------------------------------------------------------------
// reset_test.sv    Unknown outputs of the sequencer after reset
//------------------------------------------------------------------------------

`timescale 1ns / 10ps

module reset_test;

    logic        clk, rst_n, start, pkt;
    logic [19:0] dout;
    logic [19:0] unknown;
    int          checks;

    flecam_seq_top dut (
        .din  ({pkt, start, rst_n, clk}),
        .dout (dout)
    );

    //--------------------------------------------------------------- clock
    initial clk = 1'b0;
    always #25 clk = ~clk;

    //--------------------------------------------------------------- electrode
    // Packets every 13 ns while RUN (dout[3]) is high.
    initial pkt = 1'b0;
    always begin
        wait (rst_n === 1'b1 && dout[3] === 1'b1);
        #13 pkt = 1'b1;
        #2  pkt = 1'b0;
    end

    //--------------------------------------------------------------- checks
    // Every output bit is looked at 1 ns after reset is asserted, before any
    // clock edge, and then at every clock edge to the end of a whole pulse.
    task automatic check_outputs();
        for (int bit_index = 0; bit_index < 20; ++bit_index)
            if ($isunknown(dout[bit_index])) unknown[bit_index] = 1'b1;
        ++checks;
    endtask

    always @(negedge clk) if (checks > 0) check_outputs();

    //--------------------------------------------------------------- sequence
    initial begin
        unknown = '0;
        checks  = 0;
        start   = 1'b0;
        rst_n   = 1'bx;

        #10 rst_n = 1'b0;
        #1  check_outputs();

        #200 rst_n = 1'b1;
        #100 start = 1'b1;
        #100 start = 1'b0;

        // a pulse with 64 packets a phase lasts about 2 us here
        wait (dout[6] === 1'b1);
        #500;

        // the figure is printed only for a pulse that completed cleanly
        $display("checks = %0d", checks);
        if (dout[7] !== 1'b0) $display("pulse ended with error");
        else                  $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #20000;
        $display("pulse did not complete within 20 us");
        $finish;
    end

endmodule
