`timescale 1ns / 1ps

module check_tb;

    localparam real PI = 3.141592653589793;
    localparam real VCM = 0.9;
    localparam real SLOPE = 1e6;

    // expected outputs, from the model's equations and the parameters below
    localparam real DC_OUT = 0.5013881780695982;
    localparam real RAMP_OUT = 0.19386375303456546;
    localparam real RAMP_LATER = 0.19406375303456547;
    localparam real HD3_DBC = -81.0;

    integer failures = 0;

    // every term but noise, on a dc level and on a ramp
    logic clk_a = 1'b1;
    real inp_a, inn_a, outp_a, outn_a, cm_a;
    logic held_a;
    comtrah_model dut_a (.clk(clk_a), .vinp(inp_a), .vinn(inn_a), .vcm(cm_a), .voutp(outp_a), .voutn(outn_a), .held(held_a));
    defparam dut_a.TAU0 = 100e-12;
    defparam dut_a.A1 = 0.5;
    defparam dut_a.A2 = 2.0;
    defparam dut_a.K2 = 1e-14;
    defparam dut_a.K3 = 1e-21;
    defparam dut_a.F1 = 5e-11;
    defparam dut_a.F2 = 3e-10;
    defparam dut_a.F3 = 2e-14;
    defparam dut_a.F4 = -4e-22;
    defparam dut_a.P0 = 1e-3;
    defparam dut_a.P1 = 2e-3;
    defparam dut_a.P4 = 0.02;
    defparam dut_a.P5 = -0.05;
    defparam dut_a.OTA_GAIN = 1e4;
    defparam dut_a.BETA = 0.5;
    defparam dut_a.TAU_CL = 1e-9;
    defparam dut_a.R10 = 1e-4;
    defparam dut_a.VLIN = 0.3;
    defparam dut_a.SLEW = 1e8;
    defparam dut_a.M1 = 2e-4;
    defparam dut_a.M3 = -1e-3;
    defparam dut_a.FT_IN = 0.01;

    // a cubic pedestal alone, sized for a third harmonic at -81 dBc of a -1 dBFS sine
    logic clk_b = 1'b1;
    real inp_b, inn_b, outp_b, outn_b, cm_b;
    logic held_b;
    comtrah_model dut_b (.clk(clk_b), .vinp(inp_b), .vinn(inn_b), .vcm(cm_b), .voutp(outp_b), .voutn(outn_b), .held(held_b));
    defparam dut_b.TAU0 = 0.0;
    defparam dut_b.OTA_GAIN = 1e12;
    defparam dut_b.BETA = 1.0;
    defparam dut_b.P3 = 0.0017957096552576014;

    task automatic check_value(input string what, input real value, input real wanted, input real tolerance);
        if (value != value || (value - wanted > tolerance) || (wanted - value > tolerance)) begin
            $display("FAIL %s: %.12g, expected %.12g", what, value, wanted);
            failures = failures + 1;
        end else
            $display("ok   %s: %.12g", what, value);
    endtask

    task automatic check_held(input string what, input logic flag, input logic wanted);
        if (flag !== wanted) begin
            $display("FAIL %s: held is %b, expected %b", what, flag, wanted);
            failures = failures + 1;
        end
    endtask

    // dut_a: a dc level sampled at 12.5 ns, then a ramp through 0.1 V a side, sampled at 37.5 ns
    initial begin
        cm_a = VCM;
        inp_a = VCM + 0.25;
        inn_a = VCM - 0.25;
        #25.01;
        forever begin
            inp_a = VCM + 0.1 + SLOPE * ($realtime - 37.49) * 1e-9;
            inn_a = VCM - 0.1 - SLOPE * ($realtime - 37.49) * 1e-9;
            #0.02;
        end
    end

    always begin
        #12.5 clk_a = 1'b0;
        #12.5 clk_a = 1'b1;
    end

    initial begin
        #5;
        check_held("track before the first sample", held_a, 1'b0);
        check_value("track output", outp_a - outn_a, 0.0, 1e-12);
        #17.5;
        check_held("dc level in hold", held_a, 1'b1);
        check_value("dc level 10 ns into hold", outp_a - outn_a, DC_OUT, 1e-9);
        check_value("output common mode", (outp_a + outn_a) / 2, VCM, 1e-12);
        #5;
        check_held("track after the dc level", held_a, 1'b0);
        #10.01;
        check_held("ramp in hold", held_a, 1'b1);
        check_value("ramp at the sampling instant", outp_a - outn_a, RAMP_OUT, 1e-9);
        #9.99;
        check_value("ramp 10 ns into hold, with feedthrough", outp_a - outn_a, RAMP_LATER, 1e-9);
    end

    // dut_b: 61 cycles in 128 samples, after 4 warm-up holds
    localparam integer SAMPLES = 128;
    localparam integer CYCLES = 61;
    localparam integer WARMUP = 4;
    real frequency, re1, im1, re3, im3, phase, sample, ratio_db;
    integer count;

    initial begin
        frequency = CYCLES / (SAMPLES * 25e-9);
        cm_b = VCM;
        forever begin
            inp_b = VCM + 0.25 * 0.8912509381337456 * $sin(2.0 * PI * frequency * $realtime * 1e-9);
            inn_b = VCM - 0.25 * 0.8912509381337456 * $sin(2.0 * PI * frequency * $realtime * 1e-9);
            #0.02;
        end
    end

    always begin
        #12.5 clk_b = 1'b0;
        #12.5 clk_b = 1'b1;
    end

    initial begin
        re1 = 0.0; im1 = 0.0; re3 = 0.0; im3 = 0.0;
        for (count = 0; count < WARMUP + SAMPLES; count = count + 1) begin
            @(negedge clk_b);
            #10;
            check_held("sine in hold", held_b, 1'b1);
            if (count >= WARMUP) begin
                sample = outp_b - outn_b;
                if (sample != sample) begin
                    $display("FAIL sine sample %0d is not a number", count);
                    failures = failures + 1;
                end
                phase = 2.0 * PI * (count - WARMUP) * CYCLES / SAMPLES;
                re1 = re1 + sample * $cos(phase);
                im1 = im1 + sample * $sin(phase);
                re3 = re3 + sample * $cos(3.0 * phase);
                im3 = im3 + sample * $sin(3.0 * phase);
            end
        end
        ratio_db = 10.0 * $log10((re3 * re3 + im3 * im3) / (re1 * re1 + im1 * im1));
        check_value("third harmonic, dBc", ratio_db, HD3_DBC, 0.5);

        if (failures == 0) $display("PASS");
        else $fatal(1, "%0d checks failed", failures);
        $finish;
    end

endmodule
