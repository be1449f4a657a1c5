// Co-simulation adapter: ngspice's d_cosim takes one input and one output vector, most significant bit first.
`timescale 1ns / 1ps

module correct_cosim (
    input  logic [15:0] din,
    output logic [6:0]  dout
);
    correct dut (
        .clk(din[15]), .pd(din[14]), .run(din[13]), .raw(din[12:0]),
        .d(dout[6:1]), .valid(dout[0])
    );

    // progress in the run's log, every tenth CKO edge (about 1 us); flushed, since the log is a file
    integer edges = 0;
    always @(posedge din[15]) begin
        edges = edges + 1;
        if (edges % 10 == 0) begin
            $display("cosim: %0.1f us simulated", $realtime / 1000.0);
            $fflush();
        end
    end
endmodule
