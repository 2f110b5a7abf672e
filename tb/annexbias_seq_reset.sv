// ------------------------------------------------------------------------------
// annexbias_seq_reset.sv  unknown-state reset test for the sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module annexbias_seq_reset;

    localparam int PERIOD = 1000;   // ns, 1 MHz

    logic SLEEP_INT = 1'bx;
    logic CLK       = 1'bx;
    logic BG        = 1'bx;
    logic DUM_ON;
    logic RUN;
    logic BGOOD;

    int samples         = 0;
    int unknown_outputs = 0;

    annexbias_seq dut (
        .SLEEP_INT (SLEEP_INT),
        .CLK       (CLK),
        .BG        (BG),
        .DUM_ON    (DUM_ON),
        .RUN       (RUN),
        .BGOOD     (BGOOD)
    );

    task automatic sample(input string label);
        logic [2:0] outputs;

        outputs = {DUM_ON, RUN, BGOOD};
        samples++;
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            $display("UNKNOWN %0t ns: %s: DUM_ON RUN BGOOD %b", $time, label, outputs);
        end
    endtask

    task automatic half_cycles(input string label, input int count);
        repeat (count) begin
            #(PERIOD / 2) CLK = ~CLK;
            #10 sample(label);
        end
    endtask

    initial begin
        #(10 * 1000 * PERIOD);
        $fatal(1, "watchdog: the reset test did not finish");
    end

    initial begin
        // SLEEP from unknown with every input and register unknown
        #100 SLEEP_INT = 1'b1;
        #10 sample("SLEEP_INT applied, clock unknown");

        // clock starts while BG stays unknown
        #390 CLK = 1'b0;
        #10 sample("clock low");
        half_cycles("asleep, BG unknown", 8);

        // release with BG known and low, then BG high
        BG = 1'b0;
        #100 SLEEP_INT = 1'b0;
        #10 sample("SLEEP_INT released");
        half_cycles("awake, BG low", 12);
        BG = 1'b1;
        half_cycles("awake, BG high", 24);

        // SLEEP again from RUN
        #100 SLEEP_INT = 1'b1;
        #10 sample("SLEEP_INT from RUN");
        half_cycles("asleep again", 4);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
