// Real-number model of the mixer macro. The gate voltage passes a cubic term with a
// clip level, the hard-switched quad multiplies it by the LO's sign, and the IF current
// drives the load as one pole (R_P and C_P a side, the IF load included). The enables
// act as in the circuit: nothing converts before BIAS_EN and LO_EN, and the clamp holds
// the IF while IF_EN is low.

`timescale 1ns / 1ps

module mixer_rn #(
    // Defaults: model bench at tt, commit be0f475, analog level extracted
    parameter real GM_ETA  = 5.1669e-3,   // A/V, the quad's switching efficiency included
    parameter real R_P     = 612.30,      // ohm, one IF side to AC ground, read while the quad switches
    parameter real C_P     = 0.826088e-12, // F, one IF side
    parameter real R_CLAMP = 260.84,      // ohm, IFP to IFN through the closed clamp
    parameter real A3      = 2.9004,      // 1/V^2
    parameter real V_CLIP  = 0.33901,     // V, differential gate voltage
    parameter real TAU_LO  = 5.0e-9       // s, the LO reaches 99 % in 20 to 25 ns (wake bench, tt)
) (
    input  var real  rf,
    input  var real  lo,
    input  logic     bias_en,
    input  logic     lo_en,
    input  logic     if_en,
    output var real  if_out
);

    localparam real NS = 1.0e-9;

    // Gate nonlinearity
    // Past V_CLIP the stack is out of headroom and the current stays where it was.
    function automatic real compress(input real x);
        real limited;
        limited = (x > V_CLIP) ? V_CLIP : ((x < -V_CLIP) ? -V_CLIP : x);
        return limited - A3 * limited * limited * limited;
    endfunction

    // Conversion
    // The IF current and the load found at one input event are held until the next,
    // and the IF moves by the exact step response of its pole over that time. Where the
    // LO changed sign during the step, the step is split at the zero crossing found by
    // linear interpolation, since the 1 ps event grid alone puts spurs of -65 dBc at
    // multiples of 200 MHz on a 2.2 GHz LO.
    realtime lo_start, last;
    real current, resistance, settled, span, share, last_lo;

    function automatic real approach(input real start, input real target, input real seconds,
                                     input real tau);
        return target + (start - target) * $exp(-seconds / tau);
    endfunction

    initial begin
        lo_start = 0.0;
        last = 0.0;
        last_lo = 0.0;
        current = 0.0;
        resistance = 2.0 * R_P;
        if_out = 0.0;
    end

    always @(posedge lo_en) lo_start = $realtime;

    always @(rf or lo or bias_en or lo_en or if_en) begin
        // the step just ended
        span = ($realtime - last) * NS;
        share = ((lo >= 0.0) != (last_lo >= 0.0)) ? last_lo / (last_lo - lo) : 1.0;
        settled = approach(if_out, current * resistance, share * span, resistance * C_P / 2.0);
        settled = approach(settled, -current * resistance, (1.0 - share) * span, resistance * C_P / 2.0);
        if_out = (bias_en === 1'b1) ? settled : 0.0;
        last = $realtime;
        last_lo = lo;

        // the next step: the clamp puts R_CLAMP across the differential load
        resistance = (if_en === 1'b1) ? 2.0 * R_P : 2.0 * R_P * R_CLAMP / (2.0 * R_P + R_CLAMP);
        if (bias_en === 1'b1 && lo_en === 1'b1)
            current = GM_ETA * (1.0 - $exp(-($realtime - lo_start) * NS / TAU_LO))
                    * compress(rf) * ((lo >= 0.0) ? 1.0 : -1.0);
        else
            current = 0.0;
    end

endmodule
