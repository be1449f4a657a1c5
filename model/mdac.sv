// 1.5-bit flip-around MDAC with its two comparators; decides and amplifies on the rising edge of STROBE
`timescale 1ns / 1ps

module mdac_model (
    input  logic       strobe,
    input  real        vin,
    input  real        cs_cf,          // sampling over feedback capacitance
    input  real        loop_gain_inv,  // 1/(A beta)
    input  real        settle,         // settling error at the end of the amplify window
    input  real        offset,         // at the output, V
    input  real        vrefp,
    input  real        vrefn,
    input  real        th_hi,
    input  real        th_lo,
    input  real        noise,          // rms at the input, V
    input  real        swing,          // differential output limit, V
    input  integer     seed,
    output logic [1:0] decision,       // {above th_hi, above th_lo}
    output real        residue
);
    logic   hi, lo;
    integer state;
    integer dac;
    real    x, ideal;

    comparator_model upper (.vin(vin), .threshold(th_hi), .decision(hi));
    comparator_model lower (.vin(vin), .threshold(th_lo), .decision(lo));

    initial begin
        state    = seed;
        decision = 2'b00;
        residue  = 0.0;
    end

    always @(posedge strobe) begin
        decision = {hi, lo};
        dac      = hi + lo - 1;
        x        = vin + noise * gauss(0);
        ideal    = (1.0 + cs_cf) * x - dac * cs_cf * (vrefp - vrefn);
        residue  = ideal / (1.0 + loop_gain_inv) * (1.0 - settle) + offset;
        if (residue > swing) residue = swing;
        if (residue < -swing) residue = -swing;
    end

    `include "gauss.svh"
endmodule
