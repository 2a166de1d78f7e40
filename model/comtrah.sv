`timescale 1ns / 1ps

// comtrah track-and-hold, real-number model

module comtrah_model #(
    // tracking through S1: tau(v) = tau0 (1 + a1 v + a2 v^2 + a4 v^4), v from the input common mode
    parameter real TAU0 = 50e-12,
    parameter real A1 = 0.0,
    parameter real A2 = 0.0,
    parameter real A4 = 0.0,

    // and the rise of S1's resistance with the current that it carries, in the slope squared and cubed
    parameter real K2 = 0.0,
    parameter real K3 = 0.0,

    // charge that S3 leaves as it opens: (f1 + f2 v^2) dv/dt + f3 v (dv/dt)^2 + f4 (dv/dt)^3
    parameter real F1 = 0.0,
    parameter real F2 = 0.0,
    parameter real F3 = 0.0,
    parameter real F4 = 0.0,

    // static error from sample to held output, on the differential sample
    parameter real P0 = 0.0,
    parameter real P1 = 0.0,
    parameter real P2 = 0.0,
    parameter real P3 = 0.0,
    parameter real P4 = 0.0,
    parameter real P5 = 0.0,

    // static gain of the hold loop
    parameter real OTA_GAIN = 3.0e4,
    parameter real BETA = 0.9,

    // residual 10 ns into hold: of the step from the reset level, share r10, slewing above vlin at slew V/s
    parameter real T10 = 10e-9,
    parameter real TAU_CL = 1e-9,
    parameter real R10 = 0.0,
    parameter real VLIN = 1.0,
    parameter real SLEW = 1e9,

    // and of the step from the previous sample, which the ota still remembers
    parameter real M1 = 0.0,
    parameter real M3 = 0.0,

    // hold-mode feedthrough, in phase and in quadrature at ft_freq
    parameter real FT_IN = 0.0,
    parameter real FT_QUAD = 0.0,
    parameter real FT_FREQ = 19.0625e6,

    // output noise in hold, rms, drawn once a sample
    parameter real NOISE = 0.0,
    parameter integer SEED = 1
) (
    input  logic clk,
    input  real  vinp,
    input  real  vinn,
    input  real  vcm,
    output real  voutp,
    output real  voutn,
    output logic held
);

    localparam real PI = 3.141592653589793;

    real gain;
    real last_p, last_n, time_p, time_n;
    real slope_p, slope_n;
    real sampled_d, sampled_slope_d;
    real target, last_target, residual, noise, hold_out, vout;
    integer seed;

    function automatic real tau(input real v);
        return TAU0 * (1.0 + A1 * v + A2 * v * v + A4 * v * v * v * v);
    endfunction

    // one side's sample: what the input leaves on its capacitor through S1, and what S3 adds as it opens
    function automatic real tracked(input real v, input real rate);
        return v - tau(v) * rate - K2 * v * rate * rate - K3 * rate * rate * rate;
    endfunction

    function automatic real frozen(input real v, input real rate);
        return tracked(v, rate) - (F1 + F2 * v * v) * rate - F3 * v * rate * rate - F4 * rate * rate * rate;
    endfunction

    function automatic real pedestal(input real v);
        return P0 + v * (P1 + v * (P2 + v * (P3 + v * (P4 + v * P5))));
    endfunction

    // residual 10 ns into hold of a step dv from the reset level
    function automatic real settle_error(input real dv);
        real magnitude, slewing;
        magnitude = dv < 0.0 ? -dv : dv;
        slewing = magnitude > VLIN ? (magnitude - VLIN) / SLEW : 0.0;
        if (slewing > T10) slewing = T10;

        // a slewing step starts its exponential tail from vlin once the slewing ends
        if (magnitude > VLIN) return R10 * (dv < 0.0 ? -VLIN : VLIN) * $exp(slewing / TAU_CL);
        return R10 * dv;
    endfunction

    // residual 10 ns into hold left by the step dv between two samples
    function automatic real memory_error(input real dv);
        return M1 * dv + M3 * dv * dv * dv;
    endfunction

    // gaussian by box-muller from a seeded uniform draw
    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    initial begin
        gain = 1.0 / (1.0 + 1.0 / (OTA_GAIN * BETA));
        seed = SEED;
        last_p = 0.0;
        last_n = 0.0;
        time_p = -1.0;
        time_n = -1.0;
        slope_p = 0.0;
        slope_n = 0.0;
        hold_out = 0.0;
        last_target = 0.0;
        held = 1'b0;
    end

    // input slopes by backward difference, so the input must be updated every few tens of ps
    always @(vinp) begin
        if (time_p >= 0.0 && $realtime > time_p)
            slope_p = (vinp - last_p) / (($realtime - time_p) * 1e-9);
        last_p = vinp;
        time_p = $realtime;
    end

    always @(vinn) begin
        if (time_n >= 0.0 && $realtime > time_n)
            slope_n = (vinn - last_n) / (($realtime - time_n) * 1e-9);
        last_n = vinn;
        time_n = $realtime;
    end

    // sampling at the falling clock edge
    always @(negedge clk) begin
        real vp, vn, vs;
        vp = vinp - vcm;
        vn = vinn - vcm;
        vs = frozen(vp, slope_p) - frozen(vn, slope_n);
        target = gain * vs + pedestal(vs);
        residual = settle_error(target) + memory_error(target - last_target);
        last_target = target;
        noise = NOISE > 0.0 ? NOISE * gaussian() : 0.0;
        hold_out = target - residual + noise;
        sampled_d = vinp - vinn;
        sampled_slope_d = slope_p - slope_n;
        held = 1'b1;
    end

    // track: the output sits at the reset level
    always @(posedge clk) held = 1'b0;

    // hold: the held value, with the input leaking through the open switches
    always @(held or vinp or vinn or hold_out) begin
        if (held)
            vout = hold_out + FT_IN * ((vinp - vinn) - sampled_d)
                   + FT_QUAD * ((slope_p - slope_n) - sampled_slope_d) / (2.0 * PI * FT_FREQ);
        else
            vout = 0.0;
        voutp = vcm + vout / 2.0;
        voutn = vcm - vout / 2.0;
    end

endmodule
