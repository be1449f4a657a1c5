// 3-bit flash: seven thresholds on MDAC3's residue, decided on the rising edge of STROBE
`timescale 1ns / 1ps

module flash_model (
    input  logic       strobe,
    input  real        vin,
    input  real        th0, th1, th2, th3, th4, th5, th6,
    output logic [6:0] decision
);
    logic [6:0] level;

    comparator_model cmp0 (.vin(vin), .threshold(th0), .decision(level[0]));
    comparator_model cmp1 (.vin(vin), .threshold(th1), .decision(level[1]));
    comparator_model cmp2 (.vin(vin), .threshold(th2), .decision(level[2]));
    comparator_model cmp3 (.vin(vin), .threshold(th3), .decision(level[3]));
    comparator_model cmp4 (.vin(vin), .threshold(th4), .decision(level[4]));
    comparator_model cmp5 (.vin(vin), .threshold(th5), .decision(level[5]));
    comparator_model cmp6 (.vin(vin), .threshold(th6), .decision(level[6]));

    initial decision = '0;

    always @(posedge strobe) decision = level;
endmodule
