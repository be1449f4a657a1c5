// Comparator threshold, referred to the differential input of the stage it reads
`timescale 1ns / 1ps

module comparator_model (
    input  real  vin,
    input  real  threshold,
    output logic decision
);
    always_comb decision = (vin > threshold);
endmodule
