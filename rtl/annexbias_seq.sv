// ------------------------------------------------------------------------------
// annexbias_seq.sv  wake-up sequencer for the bias macro
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module annexbias_seq #(
    parameter int unsigned N_SETTLE    = 3,
    parameter int unsigned BGOOD_DELAY = 2
) (
    input  logic SLEEP_INT,
    input  logic CLK,
    input  logic BG,
    output logic DUM_ON,
    output logic RUN,
    output logic BGOOD
);

    localparam int unsigned COUNT_MAX   = (N_SETTLE > BGOOD_DELAY) ? N_SETTLE : BGOOD_DELAY;
    localparam int unsigned COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    localparam logic [2:0] S_SLEEP = 3'b000;
    localparam logic [2:0] S_REF   = 3'b001;
    localparam logic [2:0] S_DUMMY = 3'b011;
    localparam logic [2:0] S_RUN   = 3'b010;

    // ---- reset synchroniser --------------------------------------------------

    logic [1:0] wake_sync;
    logic       reset_n;

    // SLEEP_INT stays high until the switched supply is up, so every flop
    // starts from reset after each release.
    always_ff @(posedge CLK or posedge SLEEP_INT) begin
        if (SLEEP_INT) wake_sync <= '0;
        else           wake_sync <= {wake_sync[0], 1'b1};
    end

    assign reset_n = wake_sync[1];

    // ---- bias-good synchroniser ----------------------------------------------

    logic [1:0] bg_sync;
    logic       bias_good;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) bg_sync <= '0;
        else          bg_sync <= {bg_sync[0], BG};
    end

    assign bias_good = bg_sync[1];

    // ---- next state ----------------------------------------------------------

    // The count runs the settling in DUMMY and the BGOOD delay in RUN.
    // Keep the encoding so that the unused codes still decode to S_SLEEP.
    (* fsm_encoding = "none" *)
    logic [2:0]             state;
    logic [2:0]             state_next;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] count_next;

    always_comb begin
        state_next = state;
        count_next = '0;

        case (state)
            S_SLEEP: state_next = S_REF;

            S_REF:
                if (bias_good) state_next = S_DUMMY;

            S_DUMMY:
                if (bias_good) begin
                    if (count >= COUNT_WIDTH'(N_SETTLE - 1)) state_next = S_RUN;
                    else                                     count_next = count + 1'b1;
                end

            S_RUN:
                if (!bias_good)                              state_next = S_DUMMY;
                else if (count >= COUNT_WIDTH'(BGOOD_DELAY)) count_next = COUNT_WIDTH'(BGOOD_DELAY);
                else                                         count_next = count + 1'b1;

            default: state_next = S_SLEEP;
        endcase
    end

    // ---- state and output registers ------------------------------------------

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state  <= S_SLEEP;
            count  <= '0;
            DUM_ON <= 1'b0;
            RUN    <= 1'b0;
            BGOOD  <= 1'b0;
        end else begin
            state  <= state_next;
            count  <= count_next;
            DUM_ON <= (state_next == S_DUMMY) || (state_next == S_RUN);
            RUN    <= state_next == S_RUN;
            BGOOD  <= (state_next == S_RUN) && (count_next >= COUNT_WIDTH'(BGOOD_DELAY));
        end
    end

endmodule
