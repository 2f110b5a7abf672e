// ------------------------------------------------------------------------------
// annexbias_seq_tb.sv  self-checking testbench for the sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module annexbias_seq_tb;

    localparam int PERIOD       = 1000;   // ns, 1 MHz
    localparam int N_SETTLE     = 3;
    localparam int BGOOD_DELAY  = 2;
    localparam int SEEDS        = 8;
    localparam int RANDOM_RUNS  = 3;
    localparam int RANDOM_EDGES = 400;

    localparam logic [2:0] S_SLEEP = 3'b000;
    localparam logic [2:0] S_REF   = 3'b001;

    logic SLEEP_INT = 1'b0;
    logic CLK       = 1'b0;
    logic BG        = 1'b0;
    logic DUM_ON;
    logic RUN;
    logic BGOOD;

    annexbias_seq dut (
        .SLEEP_INT (SLEEP_INT),
        .CLK       (CLK),
        .BG        (BG),
        .DUM_ON    (DUM_ON),
        .RUN       (RUN),
        .BGOOD     (BGOOD)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    int      checks          = 0;
    int      failures        = 0;
    int      seed            = 1;
    int      recovered       = 0;
    bit      monitor_on      = 1'b1;
    realtime last_clock_rise = -1.0;

    // forced values, static because force cannot take automatic variables
    logic [2:0] force_state;
    logic [1:0] force_count;
    logic [1:0] force_wake;
    logic [1:0] force_bg;
    logic       force_dum;
    logic       force_run;
    logic       force_bgood;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0t ns: %s", $time, message);
        end
    endtask

    function automatic int draw(input int low, input int high);
        int unsigned value;
        value = $random(seed);
        return low + int'(value % (high - low + 1));
    endfunction

    // ---- reference model -----------------------------------------------------

    // Cycle model written from the rules, advanced once for every rising CLK
    // edge while SLEEP is low. It is invalid after internal state is forced
    // and becomes valid again at the next SLEEP.
    typedef enum int {M_SLEEP, M_REF, M_DUMMY, M_RUN} model_state_t;

    model_state_t model_state = M_SLEEP;
    int           model_wake  = 0;
    int           model_count = 0;
    logic [1:0]   model_bg    = 2'b00;
    bit           model_valid = 1'b1;
    bit           model_dum   = 1'b0;
    bit           model_run   = 1'b0;
    bit           model_bgood = 1'b0;

    always @(posedge SLEEP_INT) begin
        model_state = M_SLEEP;
        model_wake  = 0;
        model_count = 0;
        model_bg    = 2'b00;
        model_valid = 1'b1;
        model_dum   = 1'b0;
        model_run   = 1'b0;
        model_bgood = 1'b0;
    end

    always @(posedge CLK) begin
        bit good;

        last_clock_rise = $realtime;
        if (!SLEEP_INT) begin
            model_wake++;
            if (model_wake > 2) begin
                good     = model_bg[1];
                model_bg = {model_bg[0], BG};

                case (model_state)
                    M_SLEEP: model_state = M_REF;
                    M_REF:
                        if (good) begin
                            model_state = M_DUMMY;
                            model_count = 0;
                        end
                    M_DUMMY:
                        if (!good)
                            model_count = 0;
                        else if (++model_count == N_SETTLE) begin
                            model_state = M_RUN;
                            model_count = 0;
                        end
                    M_RUN:
                        if (!good) begin
                            model_state = M_DUMMY;
                            model_count = 0;
                        end else begin
                            model_count++;
                        end
                endcase

                model_dum   = (model_state == M_DUMMY) || (model_state == M_RUN);
                model_run   = model_state == M_RUN;
                model_bgood = (model_state == M_RUN) && (model_count >= BGOOD_DELAY);
            end
        end
    end

    // ---- monitors ------------------------------------------------------------

    always @(posedge SLEEP_INT) begin
        #1 check({DUM_ON, RUN, BGOOD} === 3'b000, "outputs not cleared at once by SLEEP_INT");
    end

    // Registered outputs move only on a rising CLK edge, or fall on SLEEP.
    always @(DUM_ON or RUN or BGOOD) begin
        if (monitor_on)
            check($realtime == last_clock_rise || (SLEEP_INT && {DUM_ON, RUN, BGOOD} == 3'b000),
                  "output changed away from a clock edge");
    end

    // ---- stimulus helpers ----------------------------------------------------

    task automatic compare_model(input string label);
        check(!RUN || DUM_ON,    $sformatf("%s: RUN without DUM_ON", label));
        check(!BGOOD || RUN,     $sformatf("%s: BGOOD without RUN", label));
        if (model_valid)
            check({DUM_ON, RUN, BGOOD} === {model_dum, model_run, model_bgood},
                  $sformatf("%s: outputs %b%b%b, model %b%b%b", label, DUM_ON, RUN, BGOOD,
                            model_dum, model_run, model_bgood));
    endtask

    // Wait for the next rising CLK edge, let it settle and compare.
    task automatic step_and_check(input string label, input bit dum, input bit run, input bit bgood);
        @(posedge CLK);
        #10;
        check(DUM_ON === dum,   $sformatf("%s: DUM_ON %b, expected %b", label, DUM_ON, dum));
        check(RUN    === run,   $sformatf("%s: RUN %b, expected %b", label, RUN, run));
        check(BGOOD  === bgood, $sformatf("%s: BGOOD %b, expected %b", label, BGOOD, bgood));
        compare_model(label);
    endtask

    task automatic step(input int count);
        repeat (count) @(posedge CLK);
        #10;
    endtask

    // Enter SLEEP in mid-cycle and hold it, with BG toggling.
    task automatic enter_sleep(input string label, input int edges);
        #300 SLEEP_INT = 1'b1;
        for (int i = 0; i < edges; i++) begin
            BG = ~BG;
            step_and_check($sformatf("%s, asleep e%0d", label, i), 1'b0, 1'b0, 1'b0);
        end
    endtask

    // Release SLEEP just after a rising edge and check the wake with BG high.
    task automatic wake_with_bg(input string label);
        BG = 1'b1;
        #90 SLEEP_INT = 1'b0;
        for (int i = 1; i <= 12; i++)
            step_and_check($sformatf("%s e%0d", label, i), i >= 5, i >= 8, i >= 10);
    endtask

    // Drop BG in RUN for a number of sampled edges.
    task automatic drop_in_run(input string label, input int samples);
        #300 BG = 1'b0;
        for (int j = 0; j <= samples + 8; j++) begin
            step_and_check($sformatf("%s m+%0d", label, j), 1'b1,
                           !(j >= 2 && j < samples + 4), !(j >= 2 && j < samples + 6));
            if (j == samples - 1)
                #290 BG = 1'b1;
        end
    endtask

    // Force the state and synchroniser registers to random values.
    task automatic scramble(input int number);
        force_state   = draw(0, 7);
        force_count   = draw(0, 3);
        force_wake    = draw(0, 3);
        force_bg      = draw(0, 3);
        force_dum     = draw(0, 1);
        force_run     = draw(0, 1);
        force_bgood   = draw(0, 1);
        $display("seed %0d start: state %b count %b wake %b bg %b outputs %b%b%b",
                 number, force_state, force_count, force_wake, force_bg, force_dum, force_run, force_bgood);

        monitor_on  = 1'b0;
        model_valid = 1'b0;
        force dut.state     = force_state;
        force dut.count     = force_count;
        force dut.wake_sync = force_wake;
        force dut.bg_sync   = force_bg;
        force dut.DUM_ON    = force_dum;
        force dut.RUN       = force_run;
        force dut.BGOOD     = force_bgood;
        #1;
        release dut.state;
        release dut.count;
        release dut.wake_sync;
        release dut.bg_sync;
        release dut.DUM_ON;
        release dut.RUN;
        release dut.BGOOD;
    endtask

    // ---- sequence ------------------------------------------------------------

    initial begin
        #(20 * 1000 * PERIOD);
        $fatal(1, "watchdog: the testbench did not finish");
    end

    initial begin
        // asleep from the start
        #1 SLEEP_INT = 1'b1;
        for (int i = 0; i < 4; i++) begin
            BG = ~BG;
            step_and_check($sformatf("power-up sleep e%0d", i), 1'b0, 1'b0, 1'b0);
        end

        // wake with BG already high
        wake_with_bg("wake");

        // short and long losses of BG in RUN
        drop_in_run("run drop 1", 1);
        drop_in_run("run drop 2", 2);
        drop_in_run("run drop 5", 5);
        drop_in_run("run drop 20", 20);

        // sleep in RUN, then REF waits for BG
        enter_sleep("sleep in run", 4);
        BG = 1'b0;
        #90 SLEEP_INT = 1'b0;
        for (int i = 1; i <= 10; i++)
            step_and_check($sformatf("ref wait e%0d", i), 1'b0, 1'b0, 1'b0);
        check(dut.state === S_REF, "not in REF while BG is low");

        // a BG pulse between edges is never sampled
        #300 BG = 1'b1;
        #200 BG = 1'b0;
        for (int i = 1; i <= 6; i++)
            step_and_check($sformatf("unsampled pulse e%0d", i), 1'b0, 1'b0, 1'b0);

        // one sample of BG leaves REF, but DUMMY needs N_SETTLE in a row
        #300 BG = 1'b1;
        step_and_check("single sample k", 1'b0, 1'b0, 1'b0);
        #300 BG = 1'b0;
        for (int j = 1; j <= 10; j++)
            step_and_check($sformatf("single sample k+%0d", j), j >= 2, 1'b0, 1'b0);

        // in DUMMY, BG high for two samples, cleared, then high again
        #300 BG = 1'b1;
        step_and_check("dummy partial k", 1'b1, 1'b0, 1'b0);
        step_and_check("dummy partial k+1", 1'b1, 1'b0, 1'b0);
        #300 BG = 1'b0;
        for (int j = 2; j <= 6; j++)
            step_and_check($sformatf("dummy partial k+%0d", j), 1'b1, 1'b0, 1'b0);
        #300 BG = 1'b1;
        for (int j = 0; j <= 8; j++)
            step_and_check($sformatf("dummy resume k'+%0d", j), 1'b1, j >= 4, j >= 6);

        // losses of BG in DUMMY with the count at its last step
        enter_sleep("sleep before dummy drops", 3);
        BG = 1'b0;
        #90 SLEEP_INT = 1'b0;
        step(4);
        for (int length = 1; length <= 6; length += 5) begin
            // BG first sampled at edge k, DUMMY from k+2, dropped at m = k+3
            #300 BG = 1'b1;
            for (int j = 0; j <= 2; j++)
                step_and_check($sformatf("dummy drop %0d k+%0d", length, j), j >= 2, 1'b0, 1'b0);
            #300 BG = 1'b0;
            for (int j = 0; j <= length + 8; j++) begin
                step_and_check($sformatf("dummy drop %0d m+%0d", length, j), 1'b1,
                               j >= length + 4, j >= length + 6);
                if (j == length - 1)
                    #290 BG = 1'b1;
            end
            enter_sleep($sformatf("after dummy drop %0d", length), 2);
            BG = 1'b0;
            #90 SLEEP_INT = 1'b0;
            step(4);
        end

        // SLEEP in REF and DUMMY, and a short SLEEP pulse in RUN
        enter_sleep("sleep in ref", 2);
        wake_with_bg("wake after ref");
        enter_sleep("sleep in dummy", 2);
        BG = 1'b1;
        #90 SLEEP_INT = 1'b0;
        step(6);
        check(DUM_ON === 1'b1 && RUN === 1'b0, "not in DUMMY before the sleep test");
        #300 SLEEP_INT = 1'b1;
        #100 SLEEP_INT = 1'b0;
        // the pulse sits between edges, so the wake counts from the edge before
        for (int i = 1; i <= 12; i++)
            step_and_check($sformatf("short sleep in dummy e%0d", i), i >= 5, i >= 8, i >= 10);
        #300 SLEEP_INT = 1'b1;
        #100 SLEEP_INT = 1'b0;
        for (int i = 1; i <= 12; i++)
            step_and_check($sformatf("short sleep in run e%0d", i), i >= 5, i >= 8, i >= 10);

        // unused state codes return to SLEEP and wake again
        for (int code = 0; code < 8; code++) begin
            if (code == 3'b000 || code == 3'b001 || code == 3'b011 || code == 3'b010)
                continue;
            #300;
            model_valid = 1'b0;
            force_state = code[2:0];
            force dut.state = force_state;
            #1 release dut.state;
            step_and_check($sformatf("unused %03b u", code), 1'b0, 1'b0, 1'b0);
            check(dut.state === S_SLEEP, $sformatf("unused %03b did not go to SLEEP_INT", code));
            step_and_check($sformatf("unused %03b u+1", code), 1'b0, 1'b0, 1'b0);
            check(dut.state === S_REF, $sformatf("unused %03b: no REF after SLEEP_INT", code));
            for (int j = 2; j <= 8; j++)
                step_and_check($sformatf("unused %03b u+%0d", code, j), 1'b1, j >= 5, j >= 7);
        end

        // random starts, each recovered by SLEEP
        for (int run = 1; run <= SEEDS; run++) begin
            int failures_before;

            failures_before = failures;
            seed = run;
            SLEEP_INT = 1'b0;
            BG = draw(0, 1);
            #300 scramble(run);

            // A forced start may hold the reset already asserted. The real flop
            // clears on that level at once, but the model waits for an event,
            // so at least one edge runs before SLEEP.
            repeat (draw(1, 6)) begin
                @(posedge CLK);
                #300 BG = draw(0, 1);
            end
            #200 monitor_on = 1'b1;
            enter_sleep($sformatf("seed %0d", run), 3);
            check(dut.state === S_SLEEP && dut.wake_sync === 2'b00,
                  $sformatf("seed %0d: SLEEP_INT did not reset the state", run));
            wake_with_bg($sformatf("seed %0d wake", run));
            if (failures == failures_before)
                recovered++;
        end

        // random BG against the model, with short sleeps
        for (int run = 1; run <= RANDOM_RUNS; run++) begin
            seed = 100 + run;
            enter_sleep($sformatf("random %0d", run), 2);
            #90 SLEEP_INT = 1'b0;
            for (int i = 0; i < RANDOM_EDGES; i++) begin
                @(posedge CLK);
                #10 compare_model($sformatf("random %0d e%0d", run, i));
                if (draw(0, 3) == 0)
                    #(draw(50, 900)) BG = ~BG;
                else if (draw(0, 150) == 0) begin
                    #(draw(50, 400)) SLEEP_INT = 1'b1;
                    #(draw(50, 400)) SLEEP_INT = 1'b0;
                end
            end
        end

        $display("seeds = %0d", SEEDS);
        $display("seeds_recovered = %0d", recovered);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
