`timescale 1ns / 1ps

module record_tb;

    parameter integer SAMPLES = 128;
    parameter integer CYCLES = 61;
    parameter integer WARMUP = 16;
    parameter real PERIOD = 25.0;
    parameter real READ = 10.0;
    parameter real STEP = 0.02;
    parameter real VCM = 0.9;
    parameter real AMPLITUDE = 0.25 * 0.8912509381337456;

    localparam real PI = 3.141592653589793;

    logic clk = 1'b1;
    real vinp, vinn, vcm, voutp, voutn;
    logic held;
    integer file, count;
    real frequency;
    string path;

    comtrah_model dut (.clk(clk), .vinp(vinp), .vinn(vinn), .vcm(vcm), .voutp(voutp), .voutn(voutn), .held(held));

`ifdef PARAMS
    `include `PARAMS
`endif

    // clock: track in the first half of each period
    always begin
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
    end

    // input sine, updated every STEP
    initial begin
        frequency = CYCLES / (SAMPLES * PERIOD * 1e-9);
        vcm = VCM;
        forever begin
            vinp = VCM + AMPLITUDE * $sin(2.0 * PI * frequency * $realtime * 1e-9);
            vinn = VCM - AMPLITUDE * $sin(2.0 * PI * frequency * $realtime * 1e-9);
            #(STEP);
        end
    end

    // one output a hold, READ into it
    initial begin
        if (!$value$plusargs("out=%s", path)) begin
            $display("record_tb: no +out=FILE");
            $finish;
        end
        file = $fopen(path, "w");
        for (count = 0; count < WARMUP + SAMPLES; count = count + 1) begin
            @(negedge clk);
            #(READ);
            if (held !== 1'b1) begin
                $display("record_tb: output not held %0d ns into hold %0d", READ, count);
                $finish;
            end
            if (count >= WARMUP) $fdisplay(file, "%.12e", voutp - voutn);
        end
        $fclose(file);
        $display("record done");
        $finish;
    end

endmodule
