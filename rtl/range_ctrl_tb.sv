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

    // RANGE moves at any time in the cycle, edges included. A move this
    // close to an edge may be taken at that edge or the next, so the model
    // keeps both outcomes and steps once the window has passed. The kit
    // flop's setup at the slow corner is 0.3 ns, 1.3 ns at 2.5 ns slews.
    localparam real WINDOW = 1.5;
    localparam real LAG    = 2.5;
    localparam int  MODELS = 16;

    // Reset and the directed cases act this long after a rising edge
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
    // Counts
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
    int ready_falls   = 0;

    string case_name = "reset";

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %t, %s: %s", $time, case_name, what);
    endtask

    // ========================================================================
    // Reference model
    // ========================================================================

    typedef struct packed {
        logic       first;
        logic       request;
        logic       range;
        logic [7:0] step;
        logic       fhi;
        logic       flo;
        logic       shi;
        logic       slo;
        logic       ready;
    } model_t;

    function automatic model_t model_reset();
        model_t model;
        model.first   = 1'b0;
        model.request = 1'b0;
        model.range   = 1'b0;
        model.step    = STEP_OPEN;
        model.fhi     = 1'b0;
        model.flo     = 1'b1;
        model.shi     = 1'b0;
        model.slo     = 1'b1;
        model.ready   = 1'b0;
        return model;
    endfunction

    // One edge with PIN taken by the first stage. READY reads only the
    // synchronised request, so it falls at the restart.
    function automatic model_t model_step(input model_t model, input logic pin);
        model_t next;
        int     step;
        next         = model;
        step         = model.step;
        next.first   = pin;
        next.request = model.first;

        if (model.request !== model.range) begin
            next.range = model.request;
            next.step  = 0;
            next.ready = 1'b0;
        end else begin
            if (step < STEP_READY)
                next.step = step + 1;

            if (step + 1 == STEP_CLOSE) begin
                if (model.range) next.fhi = 1'b1;
                else             next.flo = 1'b1;
            end
            if (step + 1 == STEP_SENSE) begin
                next.shi = model.range;
                next.slo = !model.range;
            end
            if (step + 1 == STEP_OPEN) begin
                if (model.range) next.flo = 1'b0;
                else             next.fhi = 1'b0;
            end
            if (step + 1 == STEP_READY)
                next.ready = 1'b1;
        end
        return next;
    endfunction

    function automatic logic [4:0] model_outputs(input model_t model);
        return {model.fhi, model.flo, model.shi, model.slo, model.ready};
    endfunction

    // Outcomes still consistent with every output seen
    model_t models [MODELS];
    int     kept = 1;

    initial models[0] = model_reset();

    always @(negedge RST_N) begin
        models[0] = model_reset();
        kept      = 1;
    end

    // ========================================================================
    // RANGE around each edge
    // ========================================================================

    // Moves of RANGE since the last edge's window
    realtime move_times[$];
    logic    move_values[$];
    logic    range_settled = 1'b0;

    always @(RANGE) begin
        move_times.push_back($realtime);
        move_values.push_back(RANGE);
    end

    // Values RANGE held from FROM to TO, as a mask with bit 0 for low and
    // bit 1 for high
    function automatic logic [1:0] held(input realtime from, input realtime to);
        logic [1:0] values;
        values = '0;
        while (move_times.size() > 0 && move_times[0] <= from) begin
            range_settled = move_values[0];
            void'(move_times.pop_front());
            void'(move_values.pop_front());
        end
        values[range_settled] = 1'b1;
        foreach (move_times[index])
            if (move_times[index] <= to)
                values[move_values[index]] = 1'b1;
        return values;
    endfunction

    // Masks of the pin at the last three edges, the newest first; the
    // registers read low through reset
    logic [1:0] pin_edges [3] = '{2'b01, 2'b01, 2'b01};
    int         window_edges = 0;

    always @(negedge RST_N)
        pin_edges = '{2'b01, 2'b01, 2'b01};

    always @(posedge CLK) begin
        realtime    edge_time;
        bit         running;
        logic [1:0] pin;
        model_t     next [MODELS];
        int         count;
        model_t     candidate;
        bit         known;

        count     = 0;
        edge_time = $realtime;
        running   = RST_N === 1'b1;
        #(LAG);

        pin = held(edge_time - WINDOW, edge_time + WINDOW);
        if (running && RST_N === 1'b1) begin
            if (pin == 2'b11) window_edges++;
            pin_edges[2] = pin_edges[1];
            pin_edges[1] = pin_edges[0];
            pin_edges[0] = pin;

            for (int index = 0; index < kept; index++)
                for (int value = 0; value < 2; value++) begin
                    if (!pin[value]) continue;
                    candidate = model_step(models[index], value[0]);
                    known = 1'b0;
                    for (int other = 0; other < count; other++)
                        if (next[other] === candidate) known = 1'b1;
                    if (known) continue;
                    if (count == MODELS) begin
                        fail($sformatf("more than %0d outcomes to keep", MODELS));
                        continue;
                    end
                    next[count] = candidate;
                    count++;
                end
            for (int index = 0; index < count; index++)
                models[index] = next[index];
            kept = count;
        end
    end

    // ========================================================================
    // Checks at every falling edge
    // ========================================================================

    // Edges since a force switch last opened, the release of reset counting
    // as an opening. A restart that finds its switches already set moves
    // none, and READY then comes later than SETTLE_CYCLES after the last
    // opening, so the exact count is held only with no request change since.
    int         since_open = 0;
    bit         opened     = 1'b1;
    bit         reset_seen = 1'b1;
    logic       last_fhi, last_flo, last_shi, last_slo, last_ready;
    logic [1:0] last_requests;

    always @(posedge CLK)
        if (RST_N) since_open = since_open + 1;

    always @(negedge RST_N) begin
        since_open = 0;
        opened     = 1'b1;
        reset_seen = 1'b1;
    end

    always @(negedge CLK) begin
        logic [4:0] seen;
        int         matched;
        model_t     outcome;
        logic [1:0] requests;
        logic [1:0] accepted;
        logic       applied_known;
        logic       applied;

        // Outputs against the outcomes kept
        seen    = {FHI, FLO, SHI, SLO, READY};
        matched = 0;
        for (int index = 0; index < kept; index++)
            if (model_outputs(models[index]) === seen) begin
                models[matched] = models[index];
                matched++;
            end
        checks++;
        if (matched == 0) begin
            failed_model++;
            fail($sformatf("FHI FLO SHI SLO READY are %b, model %b%0s", seen,
                           model_outputs(models[0]),
                           kept > 1 ? $sformatf(" or %0d others", kept - 1) : ""));
        end else begin
            kept = matched;
        end
        requests = '0;
        accepted = '0;
        for (int index = 0; index < kept; index++) begin
            outcome = models[index];
            requests[outcome.request] = 1'b1;
            accepted[outcome.range]   = 1'b1;
        end

        // One force switch always closed
        checks++;
        if (FHI !== 1'b1 && FLO !== 1'b1) begin
            failed_force++;
            fail("both force switches open");
        end

        // READY only on the accepted request, fully applied
        applied_known = (SHI ^ SLO) === 1'b1 && (FHI ^ FLO) === 1'b1 && FHI === SHI;
        applied       = SHI;
        checks++;
        if (READY !== 1'b0 && !(applied_known && accepted == (2'b01 << applied))) begin
            failed_ready++;
            fail($sformatf("READY high with the accepted range %0s and FHI FLO SHI SLO %b%b%b%b",
                           accepted == 2'b11 ? "either" : accepted[1] ? "high" : "low",
                           FHI, FLO, SHI, SLO));
        end

        // READY low from the edge after a change reaches the second stage
        checks++;
        if (READY !== 1'b0 && pin_edges[2] == (2'b01 << !applied)) begin
            failed_ready++;
            fail($sformatf("READY high with RANGE %b two edges ago and FHI FLO SHI SLO %b%b%b%b",
                           !applied, FHI, FLO, SHI, SLO));
        end

        if (!reset_seen) begin
            // READY falls only for a change at the second stage, never
            // for one still in the first
            if (last_ready === 1'b1 && READY === 1'b0) begin
                checks++;
                ready_falls++;
                if (!pin_edges[2][!last_shi]) begin
                    failed_ready++;
                    fail($sformatf("READY fell with the second stage still at %b", last_shi));
                end
            end

            if ((last_fhi === 1'b1 && FHI === 1'b0) || (last_flo === 1'b1 && FLO === 1'b0)) begin
                since_open = 0;
                opened     = 1'b1;
            end
            if (requests !== last_requests)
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

        last_fhi      = FHI;
        last_flo      = FLO;
        last_shi      = SHI;
        last_slo      = SLO;
        last_ready    = READY;
        last_requests = requests;
        reset_seen    = !RST_N;
    end

    // ========================================================================
    // Stimulus
    // ========================================================================

    task automatic edges(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // Sets RANGE a given time after the next rising edge; at no time at all,
    // it races the registers for that edge
    task automatic drive(input logic value, input real offset);
        @(posedge CLK);
        if (offset > 0.0) #(offset);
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

    // Reset away from the edges and the sample
    function automatic real moment();
        int slot;
        slot = pick(0, 1);
        return slot ? real'(pick(55, 95)) : real'(pick(5, 45));
    endfunction

    // RANGE at any time, half of the moves inside the window of an edge
    function automatic real any_moment();
        case (pick(0, 3))
            0:       return 0.0;
            1:       return real'(pick(1, 150)) / 100.0;
            2:       return 100.0 - real'(pick(1, 150)) / 100.0;
            default: return real'(pick(0, 9999)) / 100.0;
        endcase
    endfunction

    task automatic wait_for(input real offset);
        if (offset > 0.0) #(offset);
    endtask

    task automatic random_run(input int cycles);
        int hold;
        int reset_wait;
        hold       = pick(1, 100);
        reset_wait = pick(200, 6000);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge CLK);
            hold--;
            reset_wait--;
            if (reset_wait <= 0) begin
                #(moment());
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
                wait_for(any_moment());
                RANGE = !RANGE;
                hold = pick(0, 1) ? pick(1, 40) : pick(STEP_READY, 100);
            end else if (pick(0, 99) == 0) begin
                // Glitch, sampled only when it meets an edge
                wait_for(any_moment());
                RANGE = !RANGE;
                #(2.0);
                RANGE = !RANGE;
            end
        end
    endtask

    initial begin
        logic from;
        real  phases[$];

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

        // A change each way at every phase of the cycle, whole nanoseconds
        // apart, and 50 ps apart through the window around the edge
        for (int whole = 0; whole < 100; whole++)
            phases.push_back(real'(whole));
        for (int fine = -30; fine <= 30; fine++)
            if (fine % 20 != 0)
                phases.push_back(fine < 0 ? 100.0 + 0.05 * fine : 0.05 * fine);
        foreach (phases[index]) begin
            start($sformatf("change at %.2f ns after an edge", phases[index]));
            drive(1'b1, phases[index]);
            settle();
            drive(1'b0, phases[index]);
            settle();
        end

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

        $display("READY rises %0d, %0d of them timed exactly, falls %0d; sense swaps %0d",
                 rises, exact_rises, ready_falls, sense_moves);
        $display("edges with RANGE moving inside their window %0d", window_edges);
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
