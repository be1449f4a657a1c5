// Real-number model of safpipe6 with its correction logic: one input level a cycle from +input=FILE, each
// code written to +output=FILE as `sample code valid flash_input flash_count`, the last two at its flash strobe
`timescale 1ns / 1ps

module model_tb;
    localparam realtime PERIOD = 100.0;
    localparam realtime RELEASE = 152.0;
    localparam realtime FIRST = 1200.0;
    localparam realtime FLASH_READ = 1.0;

    logic       clk = 1'b0, pd = 1'b1;
    real        vin = 0.0;
    logic       cko, run, valid;
    logic [12:0] raw;
    logic [5:0] d;

    safpipe6_model adc (.clk(clk), .pd(pd), .vin(vin), .cko(cko), .run(run), .raw(raw));
    correct logic_block (.clk(cko), .pd(pd), .run(run), .raw(raw), .d(d), .valid(valid));

    // CLK rises at 50 ns and falls at 100 ns of each period, as in the transistor benches
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial #(RELEASE) pd = 1'b0;

    // MDAC3's residue and the flash's count at the strobe two cycles after sampling, read once the flash has decided
    real    flash_in [0:65535];
    integer flash_count [0:65535];
    integer strobe, bit_index;

    always @(negedge clk) begin
        #(FLASH_READ);
        strobe = $rtoi(($realtime - FLASH_READ - FIRST) / PERIOD + 0.5) - 2;
        if (strobe >= 0 && strobe <= 65535) begin
            flash_in[strobe] = adc.residue3;
            flash_count[strobe] = 0;
            for (bit_index = 0; bit_index < 7; bit_index++) flash_count[strobe] += adc.flash[bit_index];
        end
    end

    reg [8*256:1] in_name, out_name;
    integer       in_fd, out_fd, count, total, k;
    real          levels [0:65535];

    initial begin
        if (!$value$plusargs("input=%s", in_name)) $fatal(1, "model_tb: no +input=FILE");
        if (!$value$plusargs("output=%s", out_name)) $fatal(1, "model_tb: no +output=FILE");
        in_fd = $fopen(in_name, "r");
        if (in_fd == 0) $fatal(1, "model_tb: cannot open %0s", in_name);
        total = 0;
        while (!$feof(in_fd)) begin
            count = $fscanf(in_fd, "%f\n", levels[total]);
            if (count == -1) break;
            if (count != 1) $fatal(1, "model_tb: line %0d of %0s unreadable", total + 1, in_name);
            total = total + 1;
        end
        $fclose(in_fd);
        if (total == 0) $fatal(1, "model_tb: %0s holds no levels", in_name);
        out_fd = $fopen(out_name, "w");
        if (out_fd == 0) $fatal(1, "model_tb: cannot open %0s", out_name);

        // sample k is taken on the falling edge at FIRST + k periods; its code is read 3 cycles later,
        // between the rising edge that presents it and the next falling edge
        #(FIRST - PERIOD / 2);
        for (k = 0; k < total + 3; k++) begin
            if (k < total) vin = levels[k];
            #(PERIOD / 2);
            if (k >= 3) $fdisplay(out_fd, "%0d %0d %0d %.9e %0d", k - 3, d, valid, flash_in[k - 3], flash_count[k - 3]);
            #(PERIOD / 2);
        end
        $fclose(out_fd);
        $finish;
    end
endmodule
