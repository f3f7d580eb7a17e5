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

    // Stage numbers count cycles after the synchronizer
    localparam int CORE_STAGE  = 2;
    localparam int READY_STAGE = 5;
    localparam int LAST_STAGE  = (CORE_STAGE + ACQUIRE_CYCLES > READY_STAGE)
                                 ? CORE_STAGE + ACQUIRE_CYCLES : READY_STAGE;

    logic                power_down;
    logic                any_set;
    logic [1:0]          sync;
    logic [LAST_STAGE:1] stage;
    logic                acquire_q;
    logic [LAST_STAGE:0] taps;

    // ---------------------------------------------------------------------------
    // Power-down latch
    // ---------------------------------------------------------------------------

    // This loop is intended. It is a set-dominant latch, set by enable low and
    // cleared only once every flop reads reset, so a low pulse of enable either
    // misses the latch or holds the reset until the whole sequence has cleared.
    // Enable must be low at power-up, since the latch has no other start state.
    assign any_set    = |{sync, stage, acquire_q};
    assign power_down = ~enable | (power_down & any_set);

    // ---------------------------------------------------------------------------
    // Synchronizer and stage chain
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or posedge power_down) begin
        if (power_down)
            sync <= '0;
        else
            sync <= {sync[0], enable};
    end

    assign taps = {stage, sync[1]};

    always_ff @(posedge clk or posedge power_down) begin
        if (power_down)
            stage <= '0;
        else
            stage <= taps[LAST_STAGE-1:0];
    end

    // Acquire window, registered so that it cannot glitch during reset
    always_ff @(posedge clk or posedge power_down) begin
        if (power_down)
            acquire_q <= 1'b0;
        else
            acquire_q <= taps[CORE_STAGE-1] & ~taps[CORE_STAGE-1+ACQUIRE_CYCLES];
    end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------

    assign bias_en  = ~power_down;
    assign bias_off = power_down;
    assign core_en  = taps[CORE_STAGE];
    assign ready    = taps[READY_STAGE];
    assign acquire  = acquire_q;
    assign tune     = code | {4{acquire_q}};

endmodule
