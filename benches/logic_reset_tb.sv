// Reset test of the correction logic: no output may be unknown once PD has been asserted
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real HALF = 50.0;

    logic        clk = 1'bx;
    logic        pd = 1'bx;
    logic        run = 1'bx;
    logic [12:0] raw = 'x;
    logic [5:0]  d;
    logic        valid;

    correct dut (.clk(clk), .pd(pd), .run(run), .raw(raw), .d(d), .valid(valid));

    // one flag for each of d[5:0] and valid, set the first time that output is unknown
    logic [6:0] unknown = '0;
    logic       watching = 1'b0;
    int         checks = 0;

    initial $timeformat(-9, 1, " ns", 0);

    always #0.5 if (watching) begin
        checks++;
        for (int i = 0; i < 7; i++) begin
            logic bit_value;
            bit_value = (i == 6) ? valid : d[i];
            if (bit_value !== 1'b0 && bit_value !== 1'b1 && !unknown[i]) begin
                unknown[i] = 1'b1;
                if (i == 6) $display("%t: valid unknown", $realtime);
                else $display("%t: d[%0d] unknown", $realtime, i);
            end
        end
    end

    // free-running clock once started; decisions change after each falling edge while known
    logic clock_on = 1'b0;
    logic raw_known = 1'b0;

    always #HALF if (clock_on) clk = ~clk;

    always @(negedge clk) if (raw_known) begin
        raw[1:0]  = 2'b11 >> $urandom_range(2);
        raw[3:2]  = 2'b11 >> $urandom_range(2);
        raw[5:4]  = 2'b11 >> $urandom_range(2);
        raw[12:6] = 7'h7f >> $urandom_range(7);
    end

    task automatic power_down();
        pd = 1'b1;
        run = 1'b0;
        raw_known = 1'b0;
        raw = 'x;
    endtask

    task automatic release_pd();
        pd = 1'b0;
        raw_known = 1'b1;
        raw = '0;
    endtask

    initial begin
        // power-up: every input unknown, then PD with the clock still unknown
        #20 pd = 1'b1;
        #0.1 watching = 1'b1;
        #200;

        // clock running in power-down, decisions and RUN still unknown
        clk = 1'b1;
        clock_on = 1'b1;
        repeat (3) @(posedge clk);

        // release off the edges, RUN two cycles later, then a run past VALID
        #20 release_pd();
        run = 1'b0;
        repeat (2) @(posedge clk);
        #0.3 run = 1'b1;
        repeat (12) @(posedge clk);

        // PD mid-run with the decisions unknown, then released 1 ns before a rising edge
        #20 power_down();
        repeat (2) @(posedge clk);
        #(2 * HALF - 1.0) release_pd();
        repeat (3) @(posedge clk);
        #0.3 run = 1'b1;
        repeat (12) @(posedge clk);

        // PD again, released 1 ns after a rising edge
        #10 power_down();
        repeat (2) @(posedge clk);
        #1.0 release_pd();
        repeat (2) @(posedge clk);
        #0.3 run = 1'b1;
        repeat (12) @(posedge clk);

        // PD entered while the clock is unknown, with RUN unknown too
        #10 clock_on = 1'b0;
        clk = 1'bx;
        #20 power_down();
        run = 1'bx;
        #200;

        watching = 1'b0;
        if (checks < 1000) $fatal(1, "only %0d checks of the outputs", checks);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
