// Maytrip sequencer

`timescale 1ns / 1ps

module maytrip_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic flag,
    input  logic range_sel,
    output logic en,
    output logic eval,
    output logic rsel,
    output logic boost_en
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       evaluated;
    logic       range_change;
    logic       sample_valid;
    logic       high_once;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Enable detector, then evaluations
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            en        <= 1'b0;
            evaluated <= 1'b0;
        end else begin
            en        <= 1'b1;
            evaluated <= en;
        end

    // Gate strobe into eval
    // The gate latch is open only while clk is low, so a reset or an enable
    // that arrives during a strobe high phase never cuts or starts a pulse.
    sg13g2_lgcp_1 eval_gate (
        .GCLK(eval),
        .CLK (clk),
        .GATE(en)
    );

    // Register range
    assign range_change = range_sel != rsel;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            rsel <= 1'b0;
        else
            rsel <= range_sel;

    // Debounce flag
    // The sample at the rise where rsel changes comes from the evaluation
    // of the old range, so it is skipped and the count holds.
    assign sample_valid = evaluated && !range_change;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            high_once <= 1'b0;
            boost_en  <= 1'b0;
        end else if (sample_valid) begin
            high_once <= flag;
            boost_en  <= flag && (high_once || boost_en);
        end

endmodule
