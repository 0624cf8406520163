// ------------------------------------------------------------------
// channel.va   behavioural model of the two-range recording channel
// ------------------------------------------------------------------
//
// The channel is a band-pass amplifier with its input-referred noise in
// front.  Each range has its own gain, lower corner, two upper poles,
// white and 1/f noise, weak distortion, output swing and rest level.
// Every parameter is fitted from block simulations by petalyn.model at
// one corner.
//
//   e_n(f)^2  = white + flicker / f
//   y         : dy/dt / w_lower + saturation tanh(y / saturation)
//                 = gain d(v_in + e_n)/dt / w_lower
//   x         = y / (1 + s / w_upper) / (1 + s / w_second)
//   out       = vref + offset + limit(x + curvature x^2)
//   limit(x)  = x / (1 + |x / swing|^knee)^(1 / knee)
//
// For small y the equation of y is the high-pass gain (s / w_lower) /
// (1 + s / w_lower).  The tanh is the pseudo-resistors' current, which
// saturates as the voltage across them grows, so its third harmonic falls
// with frequency above the lower corner.  curvature carries the size of
// the first stage's second harmonic.  swing is swing_top for x above zero
// and swing_bottom below.  OpenVAF compiles continuous-time models only,
// so each pole is an internal node with ddt and the range pin is read as
// a level, never as an event.

`include "constants.vams"
`include "disciplines.vams"

module petalyn_channel(inp, inn, range, vref, out);
    inout inp, inn, range, vref, out;
    electrical inp, inn, range, vref, out;

    // Internal nodes carry voltages through unit conductances
    electrical noisy, coupled, stage, filtered;

    // ---------------------------------------------------------- high range
    parameter real gain_high         = 100     from (0:inf);
    parameter real lower_high        = 30      from (0:inf);    // Hz
    parameter real upper_high        = 8e3     from (0:inf);    // Hz
    parameter real second_high       = 50e3    from (0:inf);    // Hz
    parameter real white_high        = 1.2e-15 from [0:inf);    // V^2/Hz
    parameter real flicker_high      = 1e-13   from [0:inf);    // V^2
    parameter real offset_high       = 0;                       // V
    parameter real swing_top_high    = 0.6     from (0:inf);    // V
    parameter real swing_bottom_high = 0.6     from (0:inf);    // V
    parameter real knee_high         = 4       from (1:inf);
    parameter real curvature_high    = 0;                       // 1/V
    parameter real saturation_high   = 1e3     from (0:inf);    // V

    // ---------------------------------------------------------- low range
    parameter real gain_low          = 100     from (0:inf);
    parameter real lower_low         = 30      from (0:inf);
    parameter real upper_low         = 8e3     from (0:inf);
    parameter real second_low        = 50e3    from (0:inf);
    parameter real white_low         = 4.8e-15 from [0:inf);
    parameter real flicker_low       = 1e-13   from [0:inf);
    parameter real offset_low        = 0;
    parameter real swing_top_low     = 0.6     from (0:inf);
    parameter real swing_bottom_low  = 0.6     from (0:inf);
    parameter real knee_low          = 4       from (1:inf);
    parameter real curvature_low     = 0;
    parameter real saturation_low    = 1e3     from (0:inf);

    // ---------------------------------------------------------- shared
    parameter real range_threshold   = 0.9;                     // V

    real high, gain, f_lower, f_upper, f_second, white, flicker;
    real offset, top, bottom, knee, curvature, saturation, x;

    analog function real limit;
        input signal, rise, fall, sharpness;
        real signal, rise, fall, sharpness, swing;
        begin
            swing = signal > 0 ? rise : fall;
            limit = signal / pow(1 + pow(abs(signal) / swing, sharpness), 1 / sharpness);
        end
    endfunction

    analog begin

        // range select
        high = V(range) > range_threshold;
        if (high > 0.5) begin
            gain       = gain_high;
            f_lower    = lower_high;
            f_upper    = upper_high;
            f_second   = second_high;
            white      = white_high;
            flicker    = flicker_high;
            offset     = offset_high;
            top        = swing_top_high;
            bottom     = swing_bottom_high;
            knee       = knee_high;
            curvature  = curvature_high;
            saturation = saturation_high;
        end else begin
            gain       = gain_low;
            f_lower    = lower_low;
            f_upper    = upper_low;
            f_second   = second_low;
            white      = white_low;
            flicker    = flicker_low;
            offset     = offset_low;
            top        = swing_top_low;
            bottom     = swing_bottom_low;
            knee       = knee_low;
            curvature  = curvature_low;
            saturation = saturation_low;
        end

        // input-referred noise, one ohm to a voltage
        I(noisy) <+ V(noisy) - V(inp, inn);
        I(noisy) <+ white_noise(white, "white");
        I(noisy) <+ flicker_noise(flicker, 1.0, "flicker");

        // lower corner, through the saturating pseudo-resistors
        I(coupled) <+ saturation * tanh(V(coupled) / saturation);
        I(coupled) <+ ddt(V(coupled) - gain * V(noisy)) / (2 * `M_PI * f_lower);

        // the two upper poles
        I(stage) <+ V(stage) - V(coupled);
        I(stage) <+ ddt(V(stage)) / (2 * `M_PI * f_upper);
        I(filtered) <+ V(filtered) - V(stage);
        I(filtered) <+ ddt(V(filtered)) / (2 * `M_PI * f_second);

        // second harmonic and output swing
        x = V(filtered) + curvature * V(filtered) * V(filtered);
        V(out) <+ V(vref) + offset + limit(x, top, bottom, knee);
    end
endmodule
