// ----------------------------------------------------------------------------
// range_ctrl_tb.sv : range_ctrl against a cycle model of its sequence
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module range_ctrl_tb;

    localparam int SETTLE_CYCLES = 30;
    localparam int RANDOM_CYCLES = 200000;
    localparam int SEED          = 1729;
    localparam int SHOWN         = 20;

    // Steps counted in edges from the one that accepts a request
    localparam int STEP_CLOSE = 1;
    localparam int STEP_SENSE = 2;
    localparam int STEP_OPEN  = 3;
    localparam int STEP_READY = STEP_OPEN + SETTLE_CYCLES;

    // Stimulus is applied this long after a rising edge. Outputs are sampled
    // at the falling edge, so no stimulus lands on a sample.
    localparam real EARLY = 20.0;
    localparam real LATE  = 80.0;

    logic CLK   = 1'b0;
    logic RST_N = 1'b1;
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

    always #50 CLK = !CLK;

    // ========================================================================
    // Reference model
    // ========================================================================

    logic model_first;
    logic model_request;
    logic model_range;
    int   model_step;
    logic model_fhi, model_flo, model_shi, model_slo, model_ready;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            model_first   <= 1'b0;
            model_request <= 1'b0;
            model_range   <= 1'b0;
            model_step    <= STEP_OPEN;
            model_fhi     <= 1'b0;
            model_flo     <= 1'b1;
            model_shi     <= 1'b0;
            model_slo     <= 1'b1;
            model_ready   <= 1'b0;
        end else begin
            model_first   <= RANGE;
            model_request <= model_first;

            if (model_request !== model_range) begin
                model_range <= model_request;
                model_step  <= 0;
                model_ready <= 1'b0;
            end else begin
                if (model_step < STEP_READY)
                    model_step <= model_step + 1;

                if (model_step + 1 == STEP_CLOSE) begin
                    if (model_range) model_fhi <= 1'b1;
                    else             model_flo <= 1'b1;
                end
                if (model_step + 1 == STEP_SENSE) begin
                    model_shi <= model_range;
                    model_slo <= !model_range;
                end
                if (model_step + 1 == STEP_OPEN) begin
                    if (model_range) model_flo <= 1'b0;
                    else             model_fhi <= 1'b0;
                end
                if (model_step + 1 == STEP_READY)
                    model_ready <= 1'b1;

                // A request at the pin or in the synchroniser drops READY now
                if (RANGE !== model_range || model_first !== model_range)
                    model_ready <= 1'b0;
            end
        end
    end

    // ========================================================================
    // Checks at every edge
    // ========================================================================

    int checks   = 0;
    int failures = 0;
    int cases    = 0;

    int failed_model  = 0;
    int failed_force  = 0;
    int failed_ready  = 0;
    int failed_settle = 0;
    int failed_sense  = 0;
    int rises         = 0;
    int exact_rises   = 0;
    int sense_moves   = 0;

    string case_name = "reset";

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %t, %s: %s", $time, case_name, what);
    endtask

    task automatic expect_output(input string name, input logic seen, input logic wanted);
        checks++;
        if (seen !== wanted) begin
            failed_model++;
            fail($sformatf("%s is %b, model %b", name, seen, wanted));
        end
    endtask

    // Edges since a force switch last opened, the release of reset counting
    // as an opening. A restart that finds its switches already set moves
    // none, and READY then comes later than SETTLE_CYCLES after the last
    // opening, so the exact count is held only with no request change since.
    int   since_open = 0;
    bit   opened     = 1'b1;
    bit   reset_seen = 1'b1;
    logic last_fhi, last_flo, last_shi, last_slo, last_ready, last_request;

    always @(posedge CLK)
        if (RST_N) since_open = since_open + 1;

    // RANGE as the registers saw it at the last rising edge
    logic pin_at_edge = 1'b0;

    always @(posedge CLK)
        pin_at_edge <= RANGE;

    always @(negedge RST_N) begin
        since_open = 0;
        opened     = 1'b1;
        reset_seen = 1'b1;
    end

    always @(negedge CLK) begin
        logic applied_known;
        logic applied;

        expect_output("FHI",   FHI,   model_fhi);
        expect_output("FLO",   FLO,   model_flo);
        expect_output("SHI",   SHI,   model_shi);
        expect_output("SLO",   SLO,   model_slo);
        expect_output("READY", READY, model_ready);

        // One force switch always closed
        checks++;
        if (FHI !== 1'b1 && FLO !== 1'b1) begin
            failed_force++;
            fail("both force switches open");
        end

        // READY only on the synchronised request, fully applied
        applied_known = (SHI ^ SLO) === 1'b1 && (FHI ^ FLO) === 1'b1 && FHI === SHI;
        applied       = SHI;
        checks++;
        if (READY !== 1'b0 && !(applied_known && applied === model_request)) begin
            failed_ready++;
            fail($sformatf("READY high with request %b and FHI FLO SHI SLO %b%b%b%b",
                           model_request, FHI, FLO, SHI, SLO));
        end

        // READY low from the first edge at which the pin differs
        checks++;
        if (READY !== 1'b0 && !(applied_known && applied === pin_at_edge)) begin
            failed_ready++;
            fail($sformatf("READY high with RANGE %b at the last edge and FHI FLO SHI SLO %b%b%b%b",
                           pin_at_edge, FHI, FLO, SHI, SLO));
        end

        if (!reset_seen) begin
            if ((last_fhi === 1'b1 && FHI === 1'b0) || (last_flo === 1'b1 && FLO === 1'b0)) begin
                since_open = 0;
                opened     = 1'b1;
            end
            if (model_request !== last_request)
                opened = 1'b0;

            // READY rises a fixed count after the opening
            if (READY === 1'b1 && last_ready === 1'b0) begin
                checks++;
                rises++;
                if (opened) exact_rises++;
                if (opened ? since_open != SETTLE_CYCLES : since_open < SETTLE_CYCLES) begin
                    failed_settle++;
                    fail($sformatf("READY rose %0d edges after a force switch opened", since_open));
                end
            end

            // Sense switches move only with both force switches closed
            if (SHI !== last_shi || SLO !== last_slo) begin
                checks++;
                sense_moves++;
                if (!(FHI === 1'b1 && FLO === 1'b1 && last_fhi === 1'b1 && last_flo === 1'b1)) begin
                    failed_sense++;
                    fail($sformatf("sense switches moved with FHI FLO %b%b before and %b%b after",
                                   last_fhi, last_flo, FHI, FLO));
                end
            end
        end

        last_fhi     = FHI;
        last_flo     = FLO;
        last_shi     = SHI;
        last_slo     = SLO;
        last_ready   = READY;
        last_request = model_request;
        reset_seen   = !RST_N;
    end

    // ========================================================================
    // Stimulus
    // ========================================================================

    task automatic edges(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // Sets RANGE a given time after the next rising edge
    task automatic drive(input logic value, input real offset);
        @(posedge CLK);
        #(offset);
        RANGE = value;
    endtask

    task automatic start(input string name);
        case_name = name;
        cases++;
    endtask

    // Long enough for any sequence to end with READY high
    task automatic settle();
        edges(STEP_READY + 6);
        checks++;
        if (READY !== 1'b1) begin
            failed_model++;
            fail("READY low after a full sequence");
        end
    endtask

    task automatic pulse_reset(input int cycles, input real offset);
        @(posedge CLK);
        #(offset);
        RST_N = 1'b0;
        edges(cycles);
        #(offset);
        RST_N = 1'b1;
    endtask

    int seed = SEED;

    function automatic int pick(input int low, input int high);
        int value;
        value = $random(seed) & 32'h7fff_ffff;
        return low + value % (high - low + 1);
    endfunction

    // Any time in a cycle except near the edges and the sample
    function automatic real moment();
        int slot;
        slot = pick(0, 1);
        return slot ? real'(pick(55, 95)) : real'(pick(5, 45));
    endfunction

    task automatic random_run(input int cycles);
        int hold;
        int reset_wait;
        hold       = pick(1, 100);
        reset_wait = pick(200, 6000);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge CLK);
            #(moment());
            hold--;
            reset_wait--;
            if (reset_wait <= 0) begin
                RST_N = 1'b0;
                if (pick(0, 1)) begin
                    edges(pick(1, 3));
                    #(moment());
                end else begin
                    #(2.0);
                end
                RST_N = 1'b1;
                reset_wait = pick(200, 6000);
            end else if (hold <= 0) begin
                RANGE = !RANGE;
                hold = pick(0, 1) ? pick(1, 40) : pick(STEP_READY, 100);
            end else if (pick(0, 99) == 0) begin
                // Glitch between two edges, never sampled
                RANGE = !RANGE;
                #(2.0);
                RANGE = !RANGE;
            end
        end
    endtask

    initial begin
        logic from;

        $timeformat(-9, 1, " ns", 12);

        // Reset, then the low range with READY
        start("reset");
        #(5.0);
        RST_N = 1'b0;
        #(30.0);
        RST_N = 1'b1;
        settle();

        // Each transition
        start("low to high");
        drive(1'b1, EARLY);
        settle();
        start("high to low");
        drive(1'b0, EARLY);
        settle();
        start("low to high, late in the cycle");
        drive(1'b1, LATE);
        settle();
        start("high to low, late in the cycle");
        drive(1'b0, LATE);
        settle();

        // A change back at every step of a sequence
        for (int direction = 0; direction < 2; direction++) begin
            from = direction[0];
            for (int step = 0; step <= STEP_READY + 1; step++) begin
                start($sformatf("change back at step %0d from range %b", step, from));
                drive(from, EARLY);
                settle();
                drive(!from, EARLY);
                edges(3 + step);
                #(EARLY);
                RANGE = from;
                settle();
            end
        end

        // Pulses shorter than the synchroniser, settled and mid-sequence
        for (int direction = 0; direction < 2; direction++) begin
            from = direction[0];
            for (int busy = 0; busy < 2; busy++) begin
                drive(!from, EARLY);
                settle();
                if (busy) begin
                    drive(from, EARLY);
                    edges(STEP_OPEN + 10);
                end else begin
                    drive(from, EARLY);
                    settle();
                end

                start($sformatf("pulse between edges, range %b, busy %0d", from, busy));
                drive(!from, 10.0);
                #(20.0);
                RANGE = from;
                settle();

                start($sformatf("pulse across one edge, range %b, busy %0d", from, busy));
                drive(!from, 80.0);
                #(40.0);
                RANGE = from;
                settle();

                start($sformatf("pulse of one cycle, range %b, busy %0d", from, busy));
                drive(!from, EARLY);
                drive(from, EARLY);
                settle();

                start($sformatf("pulse of two cycles, range %b, busy %0d", from, busy));
                drive(!from, EARLY);
                edges(1);
                drive(from, EARLY);
                settle();
            end
        end

        // Reset at every step of a sequence, held for a cycle or within one
        for (int direction = 0; direction < 2; direction++) begin
            from = direction[0];
            for (int step = 0; step <= STEP_READY + 1; step++) begin
                for (int held = 0; held < 2; held++) begin
                    start($sformatf("reset at step %0d from range %b, held %0d", step, from, held));
                    drive(from, EARLY);
                    settle();
                    drive(!from, EARLY);
                    edges(3 + step);
                    if (held) begin
                        #(30.0);
                        RST_N = 1'b0;
                        edges(1);
                        #(30.0);
                        RST_N = 1'b1;
                    end else begin
                        #(LATE);
                        RST_N = 1'b0;
                        #(5.0);
                        RST_N = 1'b1;
                    end
                    settle();
                end
            end
        end

        // Reset with the high range requested throughout
        start("reset with RANGE high");
        drive(1'b1, EARLY);
        settle();
        pulse_reset(3, EARLY);
        settle();

        start($sformatf("random run, seed %0d, %0d cycles", SEED, RANDOM_CYCLES));
        random_run(RANDOM_CYCLES);
        edges(STEP_READY + 6);

        $display("READY rises %0d, %0d of them timed exactly; sense swaps %0d",
                 rises, exact_rises, sense_moves);
        $display("failed checks: model %0d, force %0d, ready %0d, settle %0d, sense %0d",
                 failed_model, failed_force, failed_ready, failed_settle, failed_sense);
        $display("SUMMARY range_ctrl_tb cases=%0d checks=%0d failed=%0d", cases, checks, failures);
        $finish;
    end

    // A hung bench ends without its summary line
    initial begin
        #(1.0e9);
        $display("range_ctrl_tb: time limit reached");
        $finish;
    end

endmodule
