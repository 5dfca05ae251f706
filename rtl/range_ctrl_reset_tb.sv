// ----------------------------------------------------------------------------
// range_ctrl_reset_tb.sv : range_ctrl outputs known from reset on
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module range_ctrl_reset_tb;

    // RANGE during reset (0, 1, x) against RANGE after it (0, 1)
    localparam int RUNS  = 6;
    localparam int SHOWN = 20;

    logic            CLK   = 1'b0;
    logic            RST_N = 1'b1;
    logic [RUNS-1:0] RANGE = 'x;
    logic [RUNS-1:0] FHI, FLO, SHI, SLO, READY;

    logic [RUNS-1:0] during;
    logic [RUNS-1:0] after;

    // Each run has its own copy, so that every copy starts from power-up
    for (genvar run = 0; run < RUNS; run++) begin : copy
        range_ctrl dut (
            .CLK   (CLK),
            .RST_N (RST_N),
            .RANGE (RANGE[run]),
            .FHI   (FHI[run]),
            .FLO   (FLO[run]),
            .SHI   (SHI[run]),
            .SLO   (SLO[run]),
            .READY (READY[run])
        );
        assign during[run] = run / 2 == 0 ? 1'b0 : run / 2 == 1 ? 1'b1 : 1'bx;
        assign after[run]  = run % 2 == 1;
    end

    always #50 CLK = !CLK;

    // ========================================================================
    // Checks at every falling edge once reset has been asserted
    // ========================================================================

    bit armed    = 1'b0;
    int checks   = 0;
    int unknowns = 0;

    task automatic expect_known(input string name, input int run, input logic value);
        checks++;
        if ($isunknown(value)) begin
            unknowns++;
            if (unknowns <= SHOWN)
                $display("UNKNOWN %t, run %0d (RANGE %b then %b): %s is %b",
                         $time, run, during[run], after[run], name, value);
        end
    endtask

    always @(negedge CLK)
        if (armed)
            for (int run = 0; run < RUNS; run++) begin
                expect_known("FHI",   run, FHI[run]);
                expect_known("FLO",   run, FLO[run]);
                expect_known("SHI",   run, SHI[run]);
                expect_known("SLO",   run, SLO[run]);
                expect_known("READY", run, READY[run]);
            end

    // ========================================================================
    // Stimulus
    // ========================================================================

    task automatic edges(input int count);
        repeat (count) @(posedge CLK);
    endtask

    task automatic reset(input int cycles);
        @(posedge CLK);
        #(20.0);
        RANGE = during;
        RST_N = 1'b0;
        #(5.0);
        armed = 1'b1;
        edges(cycles);
        #(10.0);
        RANGE = after;
        @(posedge CLK);
        #(20.0);
        RST_N = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // Power-up with RANGE unknown and the clock running
        edges(3);
        reset(4);
        edges(60);

        // Each run to the other range, and reset again during that sequence
        @(posedge CLK);
        #(20.0);
        RANGE = ~after;
        edges(5);
        reset(3);
        edges(60);

        $display("SUMMARY range_ctrl_reset_tb runs=%0d checks=%0d unknowns=%0d", RUNS, checks, unknowns);
        $finish;
    end

endmodule
