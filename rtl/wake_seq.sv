// ==============================================================================
// wake_seq.sv  wake-up sequencer of the enkwad macro
// ==============================================================================

`timescale 1ns/1ps

module wake_seq #(
    parameter int ACQUIRE_CYCLES = 1
) (
    input  logic       clk,
    input  logic       enable,
    input  logic [3:0] code,
    output logic       bias_en,
    output logic       bias_off,
    output logic       core_en,
    output logic       acquire,
    output logic       ready,
    output logic [3:0] tune
);

    // Stages count clock cycles after the synchronizer output
    localparam int CORE_STAGE  = 2;
    localparam int READY_STAGE = 5;
    localparam int LAST_STAGE  = (CORE_STAGE + ACQUIRE_CYCLES > READY_STAGE)
                                 ? CORE_STAGE + ACQUIRE_CYCLES : READY_STAGE;

    logic                  pd;
    logic                  any_set;
    logic [1:0]            sync;
    logic [LAST_STAGE:1]   stage;
    logic                  acquire_q;
    logic [LAST_STAGE:0]   taps;

    // ---------------------------------------------------------------------------
    // Power-down latch
    // ---------------------------------------------------------------------------
    // Enable low sets pd at once. Once set, pd holds every flop in reset and is
    // released only when enable is high and every flop reads reset, so a short
    // low pulse of enable either misses the latch or resets the whole sequence.

    assign any_set = |{sync, stage, acquire_q};
    assign pd      = ~enable | (pd & any_set);

    // ---------------------------------------------------------------------------
    // Synchronizer and stage chain
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            sync <= '0;
        else
            sync <= {sync[0], 1'b1};
    end

    assign taps = {stage, sync[1]};

    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            stage <= '0;
        else
            stage <= taps[LAST_STAGE-1:0];
    end

    // Acquire rises with core_en and lasts ACQUIRE_CYCLES cycles
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            acquire_q <= 1'b0;
        else
            acquire_q <= taps[CORE_STAGE-1] & ~taps[CORE_STAGE-1+ACQUIRE_CYCLES];
    end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------

    assign bias_en  = ~pd;
    assign bias_off = pd;
    assign core_en  = taps[CORE_STAGE];
    assign ready    = taps[READY_STAGE];
    assign acquire  = acquire_q;

    // Full tuning current during acquire, the code otherwise
    assign tune = code | {4{acquire_q}};

endmodule
