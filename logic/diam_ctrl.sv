// Diam control: gain decode, test-mode synchroniser and reset release.
// The gain pins are straps, so sel[4:0] decodes them combinationally (reserved codes give 3 dB).
// The tm pin passes a two-flop synchroniser on the modulator clock, and the asynchronous reset
// is released through a two-flop synchroniser; pre stays high until that release.
`timescale 1ns/1ps

module diam_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] gain,
    input  logic       tm,
    output logic [4:0] sel,
    output logic       tmode,
    output logic       pre
);

    logic [1:0] reset_sync;
    logic [1:0] tm_sync;
    logic       run_n;

    // gain decode
    always_comb begin
        case (gain)
            3'b000:  sel = 5'b00001;
            3'b001:  sel = 5'b00010;
            3'b010:  sel = 5'b00100;
            3'b011:  sel = 5'b01000;
            3'b100:  sel = 5'b10000;
            default: sel = 5'b00001;
        endcase
    end

    // reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // test-mode synchroniser
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) tm_sync <= 2'b00;
        else        tm_sync <= {tm_sync[0], tm};
    end

    assign tmode = tm_sync[1];
    assign pre   = ~run_n;

endmodule
