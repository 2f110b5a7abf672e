// ------------------------------------------------------------------------------
// annexbias_seq_cosim.sv  sequencer wrapper for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// vlnggen orders scalar ports as it likes, so the pins travel as one vector
// each way. d_cosim maps the first node of a vector to its most significant bit.
module annexbias_seq_cosim (
    input  logic [2:0] inputs,   // {BG, SLEEP_INT, CLK}
    output logic [2:0] outputs   // {BGOOD, RUN, DUM_ON}
);

    annexbias_seq sequencer (
        .SLEEP_INT (inputs[1]),
        .CLK       (inputs[0]),
        .BG        (inputs[2]),
        .DUM_ON    (outputs[0]),
        .RUN       (outputs[1]),
        .BGOOD     (outputs[2])
    );

endmodule
