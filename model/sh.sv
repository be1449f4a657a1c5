// Offset-cancelling sample-and-hold: samples on the falling CLK edge
`timescale 1ns / 1ps

module sh_model (
    input  logic   clk,
    input  real    vin,
    input  real    gain,
    input  real    offset,
    input  real    bow2,      // V/V^2
    input  real    bow3,      // V/V^3
    input  real    noise,     // rms, V
    input  integer seed,
    output real    held
);
    integer state;
    real    x;

    initial begin
        state = seed;
        held  = 0.0;
    end

    always @(negedge clk) begin
        x    = vin + noise * gauss(0);
        held = offset + gain * x + bow2 * x * x + bow3 * x * x * x;
    end

    `include "gauss.svh"
endmodule
