// Digital correction for safpipe6. Each stage decision is registered half a cycle after its comparator makes
// it (stages 1 and 3 on the falling edge, stage 2 and the flash on the rising edge), so the four codes of one
// sample meet on the rising edge 2.5 cycles after its sampling edge and are added with their overlap. VALID
// rises a fixed count of edges after the synchronised power-down release, long enough for the analog wake-up.
`timescale 1ns / 1ps

module correct #(
    parameter int VALID_CYCLES = 7
) (
    input  logic        clk,
    input  logic        pd,
    input  logic        run,
    input  logic [12:0] raw,
    output logic [5:0]  d,
    output logic        valid
);

    logic [1:0] stage1_fall, stage1_rise, stage2_rise, stage3_fall;
    logic [3:0] count;

    // thermometer counts
    function automatic logic [1:0] ones2(input logic [1:0] bits);
        return {1'b0, bits[0]} + {1'b0, bits[1]};
    endfunction

    function automatic logic [2:0] ones7(input logic [6:0] bits);
        logic [2:0] sum;
        sum = '0;
        for (int i = 0; i < 7; i++) sum = sum + {2'b0, bits[i]};
        return sum;
    endfunction

    // decisions made near the rising edge
    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            stage1_fall <= '0;
            stage3_fall <= '0;
        end else begin
            stage1_fall <= raw[1:0];
            stage3_fall <= raw[5:4];
        end
    end

    // decisions made near the falling edge, and the sum; its range is exactly 0 to 63, so overrange on
    // either side saturates without a clamp
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            stage1_rise <= '0;
            stage2_rise <= '0;
            d           <= '0;
        end else begin
            stage1_rise <= stage1_fall;
            stage2_rise <= raw[3:2];
            d <= {ones2(stage1_rise), 4'b0} + {1'b0, ones2(stage2_rise), 3'b0}
               + {2'b0, ones2(stage3_fall), 2'b0} + {3'b0, ones7(raw[12:6])};
        end
    end

    // VALID on the eighth edge that sees RUN; RUN comes from CLK a little ahead of this clock, and if it rises
    // inside an edge's window only the count's lowest bit can differ, so VALID moves by one edge at most
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count <= '0;
            valid <= 1'b0;
        end else if (!run) begin
            count <= '0;
            valid <= 1'b0;
        end else if (count != VALID_CYCLES[3:0]) begin
            count <= count + 4'd1;
        end else begin
            valid <= 1'b1;
        end
    end

endmodule
