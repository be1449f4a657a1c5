// Real-number model of the safpipe6 analog macro. The S/H samples VIN on the falling CLK edge; stage 1 decides
// on the next rising edge, stage 2 on the falling edge after it, stage 3 on the rising edge and the flash on the
// falling edge 2 cycles after sampling, each decision held until the stage's next strobe, as in the transistor
// macro. Block parameters come from a file of `name value` lines named by +params=FILE; a parameter not in the
// file stays ideal, and a name the model does not know stops the simulation.
`timescale 1ns / 1ps

module safpipe6_model (
    input  logic        clk,
    input  logic        pd,
    input  real         vin,
    output logic        cko,
    output logic        run,
    output logic [12:0] raw
);
    // clock buffer, comparator decision and run flop delays of the transistor macro
    localparam realtime CKO_DELAY = 0.4;
    localparam realtime DECISION_DELAY = 1.5;
    localparam realtime RUN_DELAY = 0.7;

    // S/H
    real sh_gain = 1.0, sh_offset = 0.0, sh_bow2 = 0.0, sh_bow3 = 0.0, sh_noise = 0.0;

    // MDACs
    real m1_cs_cf = 1.0, m1_loop_gain_inv = 0.0, m1_settle = 0.0, m1_offset = 0.0;
    real m1_vrefp = 0.8, m1_vrefn = 0.4, m1_th_hi = 0.1, m1_th_lo = -0.1, m1_noise = 0.0;
    real m2_cs_cf = 1.0, m2_loop_gain_inv = 0.0, m2_settle = 0.0, m2_offset = 0.0;
    real m2_vrefp = 0.8, m2_vrefn = 0.4, m2_th_hi = 0.1, m2_th_lo = -0.1, m2_noise = 0.0;
    real m3_cs_cf = 1.0, m3_loop_gain_inv = 0.0, m3_settle = 0.0, m3_offset = 0.0;
    real m3_vrefp = 0.8, m3_vrefn = 0.4, m3_th_hi = 0.1, m3_th_lo = -0.1, m3_noise = 0.0;
    real swing = 1.0;

    // flash thresholds
    real f_th0 = -0.3, f_th1 = -0.2, f_th2 = -0.1, f_th3 = 0.0, f_th4 = 0.1, f_th5 = 0.2, f_th6 = 0.3;

    integer seed = 1;

    // parameter file
    initial begin : read_params
        reg [8*1024:1] file;
        reg [8*64:1]   name;
        integer      fd, count, line;
        real         value;

        if ($value$plusargs("params=%s", file)) begin
            fd = $fopen(file, "r");
            if (fd == 0) $fatal(1, "safpipe6_model: cannot open %0s", file);
            line = 0;
            while (!$feof(fd)) begin
                count = $fscanf(fd, "%s %f\n", name, value);
                line = line + 1;
                if (count == -1) break;
                if (count != 2) $fatal(1, "safpipe6_model: %0s line %0d unreadable", file, line);
                case (name)
                    "sh_gain":          sh_gain = value;
                    "sh_offset":        sh_offset = value;
                    "sh_bow2":          sh_bow2 = value;
                    "sh_bow3":          sh_bow3 = value;
                    "sh_noise":         sh_noise = value;
                    "m1_cs_cf":         m1_cs_cf = value;
                    "m1_loop_gain_inv": m1_loop_gain_inv = value;
                    "m1_settle":        m1_settle = value;
                    "m1_offset":        m1_offset = value;
                    "m1_vrefp":         m1_vrefp = value;
                    "m1_vrefn":         m1_vrefn = value;
                    "m1_th_hi":         m1_th_hi = value;
                    "m1_th_lo":         m1_th_lo = value;
                    "m1_noise":         m1_noise = value;
                    "m2_cs_cf":         m2_cs_cf = value;
                    "m2_loop_gain_inv": m2_loop_gain_inv = value;
                    "m2_settle":        m2_settle = value;
                    "m2_offset":        m2_offset = value;
                    "m2_vrefp":         m2_vrefp = value;
                    "m2_vrefn":         m2_vrefn = value;
                    "m2_th_hi":         m2_th_hi = value;
                    "m2_th_lo":         m2_th_lo = value;
                    "m2_noise":         m2_noise = value;
                    "m3_cs_cf":         m3_cs_cf = value;
                    "m3_loop_gain_inv": m3_loop_gain_inv = value;
                    "m3_settle":        m3_settle = value;
                    "m3_offset":        m3_offset = value;
                    "m3_vrefp":         m3_vrefp = value;
                    "m3_vrefn":         m3_vrefn = value;
                    "m3_th_hi":         m3_th_hi = value;
                    "m3_th_lo":         m3_th_lo = value;
                    "m3_noise":         m3_noise = value;
                    "swing":            swing = value;
                    "f_th0":            f_th0 = value;
                    "f_th1":            f_th1 = value;
                    "f_th2":            f_th2 = value;
                    "f_th3":            f_th3 = value;
                    "f_th4":            f_th4 = value;
                    "f_th5":            f_th5 = value;
                    "f_th6":            f_th6 = value;
                    "seed":             seed = $rtoi(value);
                    default: $fatal(1, "safpipe6_model: unknown parameter %0s", name);
                endcase
            end
            $fclose(fd);
        end
    end

    // signal path
    real        held, residue1, residue2, residue3;
    logic [1:0] stage1, stage2, stage3;
    logic [6:0] flash;

    sh_model sh (
        .clk(clk), .vin(vin), .gain(sh_gain), .offset(sh_offset), .bow2(sh_bow2), .bow3(sh_bow3),
        .noise(sh_noise), .seed(seed), .held(held)
    );

    mdac_model mdac1 (
        .strobe(clk), .vin(held), .cs_cf(m1_cs_cf), .loop_gain_inv(m1_loop_gain_inv), .settle(m1_settle),
        .offset(m1_offset), .vrefp(m1_vrefp), .vrefn(m1_vrefn), .th_hi(m1_th_hi), .th_lo(m1_th_lo),
        .noise(m1_noise), .swing(swing), .seed(seed + 1), .decision(stage1), .residue(residue1)
    );

    mdac_model mdac2 (
        .strobe(~clk), .vin(residue1), .cs_cf(m2_cs_cf), .loop_gain_inv(m2_loop_gain_inv),
        .settle(m2_settle), .offset(m2_offset), .vrefp(m2_vrefp), .vrefn(m2_vrefn), .th_hi(m2_th_hi),
        .th_lo(m2_th_lo), .noise(m2_noise), .swing(swing), .seed(seed + 2), .decision(stage2),
        .residue(residue2)
    );

    mdac_model mdac3 (
        .strobe(clk), .vin(residue2), .cs_cf(m3_cs_cf), .loop_gain_inv(m3_loop_gain_inv),
        .settle(m3_settle), .offset(m3_offset), .vrefp(m3_vrefp), .vrefn(m3_vrefn), .th_hi(m3_th_hi),
        .th_lo(m3_th_lo), .noise(m3_noise), .swing(swing), .seed(seed + 3), .decision(stage3),
        .residue(residue3)
    );

    flash_model flash_adc (
        .strobe(~clk), .vin(residue3), .th0(f_th0), .th1(f_th1), .th2(f_th2), .th3(f_th3), .th4(f_th4),
        .th5(f_th5), .th6(f_th6), .decision(flash)
    );

    // decisions leave after the comparator delay and are zero in power-down
    always @(stage1 or stage2 or stage3 or flash or pd) begin
        if (pd) raw = '0;
        else raw <= #(DECISION_DELAY) {flash, stage3, stage2, stage1};
    end

    // clock buffer, gated in power-down
    always @(clk or pd) cko <= #(CKO_DELAY) clk & ~pd;

    // release synchroniser and run flop on CLK, cleared at once by PD
    logic release_sync;

    always @(posedge clk or posedge pd) begin
        if (pd) begin
            release_sync <= 1'b0;
            run <= 1'b0;
        end else begin
            release_sync <= 1'b1;
            run <= #(RUN_DELAY) release_sync;
        end
    end

    initial begin
        raw = '0;
        cko = 1'b0;
    end
endmodule
