// culmen_ctl: test-control hold register of the CULMEN filter
//
// The tester (or the receiver) presents a trim code for each biquad, the test-path
// settings and the gain step of biquad 1 on the d_ pins and pulses ld; on the next rising
// clock edge the register takes them and holds them until the next load. Reset (active
// low, asynchronous) gives both trims 1000 (mid range), the mux on biquad 1, the pad
// buffers off and the 0 dB gain step.

`timescale 1ns / 1ps

module culmen_ctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ld,
    input  logic [3:0] d_trim1,
    input  logic [3:0] d_trim2,
    input  logic       d_tsel,
    input  logic       d_ten,
    input  logic [1:0] d_gain,
    output logic [3:0] trim1,
    output logic [3:0] trim2,
    output logic       tsel,
    output logic       ten,
    output logic [1:0] gain
);

    localparam logic [3:0] TRIM_RESET = 4'b1000;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim1 <= TRIM_RESET;
            trim2 <= TRIM_RESET;
            tsel  <= 1'b0;
            ten   <= 1'b0;
            gain  <= 2'b00;
        end else if (ld) begin
            trim1 <= d_trim1;
            trim2 <= d_trim2;
            tsel  <= d_tsel;
            ten   <= d_ten;
            gain  <= d_gain;
        end
    end

endmodule
