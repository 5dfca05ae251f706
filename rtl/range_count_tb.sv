// ----------------------------------------------------------------------------
// range_count_tb.sv : settling count under the range bench stimulus
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Times in ns at the middle of each edge of the range deck's sources
module range_count_tb #(
    parameter real CLOCK_DELAY   = 50.5,
    parameter real PERIOD        = 100.0,
    parameter real RESET_RELEASE = 200.5,
    parameter real RANGE_RISE    = 300.5,
    parameter real RANGE_FALL    = 4200.5,
    parameter real STOP          = 8100.0
);

    logic CLK   = 1'b0;
    logic RST_N = 1'b0;
    logic RANGE = 1'b0;
    logic FHI, FLO, SHI, SLO, READY;

    range_ctrl dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .RANGE (RANGE),
        .FHI   (FHI),
        .FLO   (FLO),
        .SHI   (SHI),
        .SLO   (SLO),
        .READY (READY)
    );

    // ========================================================================
    // Stimulus
    // ========================================================================

    initial begin
        #(CLOCK_DELAY);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2.0);
            CLK = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    initial begin
        #(RESET_RELEASE) RST_N = 1'b1;
    end

    initial begin
        #(RANGE_RISE) RANGE = 1'b1;
        #(RANGE_FALL - RANGE_RISE) RANGE = 1'b0;
    end

    // ========================================================================
    // Rising clock edges from the opening of the old force switch to READY
    // ========================================================================

    int edges      = 0;
    int open_up    = -1;
    int ready_up   = -1;
    int open_down  = -1;
    int ready_down = -1;

    always @(posedge CLK) edges++;

    always @(negedge FLO)
        if ($realtime > RANGE_RISE && $realtime < RANGE_FALL && open_up < 0)
            open_up = edges;

    always @(negedge FHI)
        if ($realtime > RANGE_FALL && open_down < 0)
            open_down = edges;

    always @(posedge READY) begin
        if ($realtime > RANGE_RISE && $realtime < RANGE_FALL && ready_up < 0)
            ready_up = edges;
        if ($realtime > RANGE_FALL && ready_down < 0)
            ready_down = edges;
    end

    initial begin
        #(STOP);
        $display("opening after RANGE rose at edge %0d, READY at edge %0d", open_up, ready_up);
        $display("opening after RANGE fell at edge %0d, READY at edge %0d", open_down, ready_down);
        if (open_up < 0 || ready_up < open_up || open_down < 0 || ready_down < open_down)
            $display("range_count_tb: a change did not complete before %0.1f ns", STOP);
        else
            $display("SUMMARY range_count_tb up=%0d down=%0d",
                     ready_up - open_up, ready_down - open_down);
        $finish;
    end

endmodule
