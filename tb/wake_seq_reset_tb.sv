// ==============================================================================
// wake_seq_reset_tb.sv  power-up reset test of the wake-up sequencer
// ==============================================================================

`timescale 1ns/1ps

module wake_seq_reset_tb;

    localparam real PERIOD   = 25.0;
    localparam real CHECK_AT = 300.0;
    localparam int  CASES    = 5;

    // Cases 0 to 2 power up with enable low, as the datasheet requires. Cases 3
    // and 4 power up with enable high, the known limitation, and are not judged.
    string names[CASES] = '{"enable low, clock running", "enable low, clock stopped low",
                            "enable low, clock stopped high", "enable high, clock running",
                            "enable high, clock stopped low"};
    bit    judged[CASES] = '{1, 1, 1, 0, 0};

    // ---------------------------------------------------------------------------
    // Stimulus, every net X until its driver starts at time 0
    // ---------------------------------------------------------------------------

    logic             clk_running;
    logic             clk_low;
    logic             clk_high;
    logic             enable_low;
    logic             enable_high;
    logic [3:0]       code;
    logic [CASES-1:0] clk;
    logic [CASES-1:0] enable;

    initial begin
        enable_low  = 1'b0;
        enable_high = 1'b1;
        clk_low     = 1'b0;
        clk_high    = 1'b1;
        code        = 4'b1010;
        clk_running = 1'b0;
        forever #(PERIOD / 2) clk_running = ~clk_running;
    end

    assign clk[0]    = clk_running;
    assign clk[1]    = clk_low;
    assign clk[2]    = clk_high;
    assign clk[3]    = clk_running;
    assign clk[4]    = clk_low;
    assign enable[0] = enable_low;
    assign enable[1] = enable_low;
    assign enable[2] = enable_low;
    assign enable[3] = enable_high;
    assign enable[4] = enable_high;

    // ---------------------------------------------------------------------------
    // One sequencer a case, so that each starts unknown
    // ---------------------------------------------------------------------------

    logic [8:0] outputs [CASES];

    for (genvar i = 0; i < CASES; i++) begin : power_up
        wake_seq dut (
            .clk      (clk[i]),
            .enable   (enable[i]),
            .code     (code),
            .bias_en  (outputs[i][8]),
            .bias_off (outputs[i][7]),
            .core_en  (outputs[i][6]),
            .acquire  (outputs[i][5]),
            .ready    (outputs[i][4]),
            .tune     (outputs[i][3:0])
        );
    end

    // ---------------------------------------------------------------------------
    // Unknown output bits after reset
    // ---------------------------------------------------------------------------

    string bits[9] = '{"tune[0]", "tune[1]", "tune[2]", "tune[3]", "ready", "acquire",
                       "core_en", "bias_off", "bias_en"};
    int    unknown;
    int    unknown_enable_high;

    initial begin
        logic value;

        #(CHECK_AT);
        for (int i = 0; i < CASES; i++)
            for (int b = 0; b < 9; b++) begin
                value = outputs[i][b];
                if (value === 1'bx || value === 1'bz) begin
                    $display("unknown after reset%0s, %0s: %0s is %b",
                             judged[i] ? "" : " (not judged)", names[i], bits[b], value);
                    if (judged[i])
                        unknown++;
                    else
                        unknown_enable_high++;
                end
            end

        $display("unknown_outputs_enable_high = %0d", unknown_enable_high);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
