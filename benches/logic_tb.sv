// Self-checking testbench of the correction logic around the converter model with ideal parameters
`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF = 50.0;
    localparam real LSB = 0.0125;
    localparam real FULL_SCALE = 0.4;
    // VALID rises on the eighth rising CKO edge that sees RUN high
    localparam int VALID_EDGES = 8;
    localparam int MIN_CHECKS = 1100;

    logic        clk = 1'b0;
    logic        pd = 1'bx;
    real         vin = 0.0;
    logic        cko, run;
    logic [12:0] raw;
    logic [5:0]  d;
    logic        valid;

    safpipe6_model model (.clk(clk), .pd(pd), .vin(vin), .cko(cko), .run(run), .raw(raw));
    correct dut (.clk(cko), .pd(pd), .run(run), .raw(raw), .d(d), .valid(valid));

    always #HALF clk = ~clk;

    initial $timeformat(-9, 1, " ns", 0);

    int failures = 0;
    int checks = 0;
    logic [63:0] seen = '0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("%t: %s", $realtime, message);
    endtask

    function automatic int ideal_code(input real volts);
        int code;
        code = 32 + int'($floor(volts / LSB));
        if (code < 0) code = 0;
        if (code > 63) code = 63;
        return code;
    endfunction

    // expected codes of the last three samples, taken on the falling CLK edge; a sample counts only when it
    // was taken out of power-down, and PD entry discards the pipeline
    int   expected [3];
    logic sampled [3];

    initial for (int i = 0; i < 3; i++) sampled[i] = 1'b0;

    always @(negedge clk) begin
        expected[2] = expected[1];
        expected[1] = expected[0];
        expected[0] = ideal_code(vin);
        sampled[2] = sampled[1];
        sampled[1] = sampled[0];
        sampled[0] = !pd;
    end

    always @(posedge pd) for (int i = 0; i < 3; i++) sampled[i] = 1'b0;

    // D on the third rising CKO edge after its sample; VALID from the count of edges that saw RUN
    int edges_run = 0;

    always @(posedge cko) begin
        int  code;
        logic from_run;
        code = expected[2];
        from_run = sampled[2];
        edges_run = (pd || !run) ? 0 : edges_run + 1;
        #1;
        // an edge that PD interrupts is left to the power-down checks
        if (!pd) begin
            if (valid !== (edges_run >= VALID_EDGES)) begin
                fail($sformatf("VALID %b after %0d edges with RUN", valid, edges_run));
            end else if (valid === 1'b1) begin
                checks++;
                if (!from_run) fail("VALID over a sample taken in power-down");
                else if (d !== code[5:0]) fail($sformatf("D %0d, expected %0d", d, code));
                else seen[code] = 1'b1;
            end
        end
    end

    // VALID low and D cleared within a nanosecond of PD
    always @(posedge pd) begin
        #1;
        if (pd && (valid !== 1'b0 || d !== 6'd0)) fail($sformatf("PD: VALID %b, D %0d", valid, d));
    end

    always @(negedge clk) if (pd && valid !== 1'b0) fail("VALID high in power-down");

    // stimuli: one input value for each sample, set on the rising CLK edge
    int seed = 20261223;

    task automatic hold(input real volts);
        @(posedge clk) vin = volts;
    endtask

    // uniform in [low, high)
    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 32'h40000000) / 1073741824.0;
    endfunction

    task automatic ramp(input int first, input int last);
        int step;
        step = (last >= first) ? 1 : -1;
        // 0.5 LSB a step, at least 1/8 LSB from every transition
        for (int k = first; k != last + step; k += step) hold((k + 0.25) * LSB / 2.0);
    endtask

    task automatic sine(input int count, input int cycles, input real amplitude);
        // 0.1 mV up, so that no sample lands on the mid-scale transition
        for (int n = 0; n < count; n++)
            hold(amplitude * $sin(2.0 * 3.14159265358979 * cycles * n / count) + 0.1e-3);
    endtask

    task automatic random_inputs(input int count, input real low, input real high);
        repeat (count) hold(uniform(low, high));
    endtask

    task automatic wait_valid();
        repeat (20) @(posedge clk);
        if (valid !== 1'b1) fail("VALID not high 20 cycles after a release");
    endtask

    // PD released off the edges, then asserted and released at set times from a rising CLK edge
    task automatic power_cycle(input real release_from_rise, input int cycles_down);
        #(13.7) pd = 1'b1;
        repeat (cycles_down) @(posedge clk);
        if (release_from_rise < 0) #(2 * HALF + release_from_rise) pd = 1'b0;
        else #(release_from_rise) pd = 1'b0;
    endtask

    initial begin
        // PD from an unknown state, then released between edges
        #1 pd = 1'b1;
        repeat (4) @(posedge clk);
        #(31.0) pd = 1'b0;
        repeat (VALID_EDGES + 6) hold(uniform(-FULL_SCALE, FULL_SCALE));

        // ramps across full scale and 0.05 V beyond it, up and down
        ramp(-72, 71);
        ramp(71, -72);

        // near-Nyquist sine 1 % over full scale, then a small one around mid-scale
        sine(256, 123, 1.01 * FULL_SCALE);
        sine(64, 29, 5.3 * LSB);

        // random inputs, then overrange on either side
        random_inputs(300, -1.1 * FULL_SCALE, 1.1 * FULL_SCALE);
        random_inputs(20, 1.01 * FULL_SCALE, 2.5 * FULL_SCALE);
        random_inputs(20, -2.5 * FULL_SCALE, -1.01 * FULL_SCALE);
        hold(1.2);
        hold(-1.2);
        hold(1.2);

        // PD mid-run, released 1 ns before and 1 ns after a rising CLK edge, and near a falling one
        power_cycle(-1.0, 5);
        random_inputs(40, -FULL_SCALE, FULL_SCALE);
        wait_valid();
        random_inputs(20, -FULL_SCALE, FULL_SCALE);
        power_cycle(1.0, 3);
        random_inputs(40, -FULL_SCALE, FULL_SCALE);
        wait_valid();
        power_cycle(HALF - 1.0, 2);
        random_inputs(40, -FULL_SCALE, FULL_SCALE);
        power_cycle(HALF + 1.0, 2);
        random_inputs(40, -FULL_SCALE, FULL_SCALE);

        // PD asserted before VALID has risen, then a last run
        power_cycle(-1.0, 2);
        repeat (5) @(posedge clk);
        power_cycle(1.0, 2);
        random_inputs(60, -FULL_SCALE, FULL_SCALE);
        repeat (4) @(posedge clk);

        if (checks < MIN_CHECKS) fail($sformatf("only %0d codes checked", checks));
        for (int code = 0; code < 64; code++) if (!seen[code]) fail($sformatf("code %0d never checked", code));
        $display("codes_checked = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
