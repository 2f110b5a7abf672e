// ------------------------------------------------------------------------------
// annexbias_seq_cosim.sv  sequencer wrapper for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// vlnggen orders scalar ports as it likes, so the pins travel as one vector
// each way. d_cosim maps the first node of a vector to its most significant bit.
module annexbias_seq_cosim (
    input  logic [2:0] inputs,   // {BG, SLEEP, CLK}
    output logic [3:0] outputs   // {BGOOD, RUN, DUM_ON, REF_ON}
);

    annexbias_seq sequencer (
        .SLEEP  (inputs[1]),
        .CLK    (inputs[0]),
        .BG     (inputs[2]),
        .REF_ON (outputs[0]),
        .DUM_ON (outputs[1]),
        .RUN    (outputs[2]),
        .BGOOD  (outputs[3])
    );

endmodule
