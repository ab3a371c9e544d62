// culmen_ctl: test-control hold register of the CULMEN filter
//
// The tester presents a trim code for each biquad and the test-path settings on the d_
// pins and pulses ld; the receiver's gain control presents the gain step of biquad 1 on
// d_gain and pulses ld_gain. Each strobe is taken on the next rising clock edge and the
// register holds its fields until that strobe comes again, so a gain step never rewrites
// the trims. Reset (active low, asynchronous) gives both trims 1000 (mid range), the mux
// on biquad 1, the pad buffers off and the 0 dB gain step.

`timescale 1ns / 1ps

module culmen_ctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ld,
    input  logic       ld_gain,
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

    // trims and test path
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim1 <= TRIM_RESET;
            trim2 <= TRIM_RESET;
            tsel  <= 1'b0;
            ten   <= 1'b0;
        end else if (ld) begin
            trim1 <= d_trim1;
            trim2 <= d_trim2;
            tsel  <= d_tsel;
            ten   <= d_ten;
        end
    end

    // gain step
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain <= 2'b00;
        end else if (ld_gain) begin
            gain <= d_gain;
        end
    end

endmodule
