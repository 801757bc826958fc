`include "constants.vams"
`include "disciplines.vams"

module nespeak_channel(in, vbl, vth, bleed_en, hold_reset, fast, sh_out, hold, disc, vss);
    inout in, vss;
    input vbl, vth, bleed_en, hold_reset, fast;
    output sh_out, hold, disc;
    electrical in, vbl, vth, bleed_en, hold_reset, fast, sh_out, hold, disc, vss;

    // internal states, each a voltage on a node of its own
    electrical charge, differentiated, integrated, stage, corr, compared, hold_int, held, lagged;

    // supply and logic
    (* type="instance" *) parameter real vdd = 1.8 from (0:inf);
    (* type="instance" *) parameter real logic_width = 0.05 from (0:inf);

    // charge amplifier
    (* type="instance" *) parameter real in_rest = 0.0;
    (* type="instance" *) parameter real in_conductance = 1e-3 from (0:inf);
    (* type="instance" *) parameter real csa_gain = 6.0e12 from (0:inf);
    (* type="instance" *) parameter real csa_tau_reset = 6e-6 from (0:inf);
    (* type="instance" *) parameter real csa_reset_slope = 0.04 from (0:inf);

    // shaper
    (* type="instance" *) parameter real shaper_gain = 4.8;
    (* type="instance" *) parameter real shaper_tau_diff = 0.42e-6 from (0:inf);
    (* type="instance" *) parameter real shaper_tau_pole = 0.375e-6 from (0:inf);
    (* type="instance" *) parameter real shaper_tau_stage = 0.36e-6 from (0:inf);
    (* type="instance" *) parameter real shaper_tau_zero = 0.09e-6 from [0:inf);
    (* type="instance" *) parameter real shaper_pz_residue = 0.0;
    (* type="instance" *) parameter real shaper_compression = 10.0 from (0:inf);
    (* type="instance" *) parameter real shaper_rest = 0.65;
    (* type="instance" *) parameter real corr_rest = 0.9;
    (* type="instance" *) parameter real corr_gain = 0.9;

    // baseline holder
    (* type="instance" *) parameter real holder_gm = 50e-9 from (0:inf);
    (* type="instance" *) parameter real holder_clip = 8e-9 from (0:inf);
    (* type="instance" *) parameter real holder_gm_fast = 500e-9 from (0:inf);
    (* type="instance" *) parameter real holder_clip_fast = 80e-9 from (0:inf);
    (* type="instance" *) parameter real holder_cap = 20e-12 from (0:inf);
    (* type="instance" *) parameter real holder_offset = 0.0;

    // peak detector and hold buffer
    (* type="instance" *) parameter real peak_gm = 100e-6 from (0:inf);
    (* type="instance" *) parameter real peak_width = 1e-3 from (0:inf);
    (* type="instance" *) parameter real peak_current_max = 10e-6 from (0:inf);
    (* type="instance" *) parameter real peak_offset = 0.0;
    (* type="instance" *) parameter real peak_tau = 20e-9 from (0:inf);
    (* type="instance" *) parameter real hold_cap = 2e-12 from (0:inf);
    (* type="instance" *) parameter real bleed_current = 0.5e-9 from [0:inf);
    (* type="instance" *) parameter real reset_conductance = 100e-6 from (0:inf);
    (* type="instance" *) parameter real buffer_offset = 0.0;
    (* type="instance" *) parameter real buffer_tau = 20e-9 from (0:inf);
    (* type="instance" *) parameter real buffer_slew = 2e6 from (0:inf);
    (* type="instance" *) parameter real buffer_resistance = 13e3 from (0:inf);

    // discriminator
    (* type="instance" *) parameter real disc_offset = 0.0;
    (* type="instance" *) parameter real disc_tau = 50e-9 from (0:inf);
    (* type="instance" *) parameter real disc_width = 1e-3 from (0:inf);

    // outputs
    (* type="instance" *) parameter real output_resistance = 100 from (0:inf);

    real state_conductance, time_unit;
    real signal_current, reset_current, reset_scale;
    real pulse, shaper_level, error, gm, clip, fast_on;
    real drive, charging, bleed_on, reset_on, buffer_step;

    analog begin
        state_conductance = 1e-3;
        time_unit = 1e-6;

        // logic inputs
        fast_on = 0.5 * (1 + tanh((V(fast, vss) - vdd / 2) / logic_width));
        bleed_on = 0.5 * (1 + tanh((V(bleed_en, vss) - vdd / 2) / logic_width));
        reset_on = 0.5 * (1 + tanh((V(hold_reset, vss) - vdd / 2) / logic_width));

        // charge amplifier: virtual ground at in, charge into in steps the output down by csa_gain * q
        I(in, vss) <+ in_conductance * (V(in, vss) - in_rest);
        signal_current = in_conductance * (V(in, vss) - in_rest);
        reset_scale = csa_reset_slope / (csa_gain * csa_tau_reset);
        reset_current = reset_scale * (limexp(V(charge, vss) / csa_reset_slope) - 1);
        I(charge, vss) <+ state_conductance * time_unit * (ddt(V(charge, vss)) - csa_gain * (signal_current - reset_current));

        // shaper: pole-zero network into the integrator, passive pole, gain stage with its zero
        I(differentiated, vss) <+ state_conductance * (shaper_tau_diff * ddt(V(differentiated, vss)) + V(differentiated, vss)
            - shaper_gain * shaper_tau_diff * csa_gain * (signal_current + shaper_pz_residue * reset_current));
        I(integrated, vss) <+ state_conductance * (shaper_tau_pole * ddt(V(integrated, vss)) + V(integrated, vss) - V(differentiated, vss));
        I(stage, vss) <+ state_conductance * (shaper_tau_stage * ddt(V(stage, vss)) + V(stage, vss)
            - (1 - shaper_tau_zero / shaper_tau_stage) * V(integrated, vss));
        pulse = shaper_tau_zero / shaper_tau_stage * V(integrated, vss) + V(stage, vss);
        pulse = shaper_compression * tanh(pulse / shaper_compression);
        shaper_level = shaper_rest + corr_gain * (V(corr, vss) - corr_rest) + pulse;
        I(sh_out, vss) <+ (V(sh_out, vss) - shaper_level) / output_resistance;

        // baseline holder: clipped transconductance into its capacitor, boosted while fast is high
        gm = holder_gm + fast_on * (holder_gm_fast - holder_gm);
        clip = holder_clip + fast_on * (holder_clip_fast - holder_clip);
        error = shaper_level - V(vbl, vss) - holder_offset;
        I(corr, vss) <+ holder_cap * ddt(V(corr, vss)) + clip * tanh(gm * error / clip);

        // peak detector: one-way follower onto the hold capacitor, bleed, reset to vbl
        I(compared, vss) <+ state_conductance * (peak_tau * ddt(V(compared, vss)) + V(compared, vss)
            - (shaper_level - V(hold_int, vss) - peak_offset));
        drive = peak_gm * peak_width * ln(1 + limexp(V(compared, vss) / peak_width));
        charging = (1 - reset_on) * peak_current_max * tanh(drive / peak_current_max);
        I(hold_int, vss) <+ hold_cap * ddt(V(hold_int, vss)) - charging + bleed_on * bleed_current
            + reset_on * reset_conductance * (V(hold_int, vss) - V(vbl, vss));

        // hold buffer: offset, bandwidth and slew, isolation resistor to the pin
        buffer_step = V(hold_int, vss) + buffer_offset - V(held, vss);
        I(held, vss) <+ state_conductance * time_unit * (ddt(V(held, vss)) - buffer_slew * tanh(buffer_step / (buffer_slew * buffer_tau)));
        I(hold, vss) <+ (V(hold, vss) - V(held, vss)) / buffer_resistance;

        // discriminator: lag, then a steep tanh to 0..vdd
        I(lagged, vss) <+ state_conductance * (disc_tau * ddt(V(lagged, vss)) + V(lagged, vss) - (shaper_level - V(vth, vss) - disc_offset));
        I(disc, vss) <+ (V(disc, vss) - 0.5 * vdd * (1 + tanh(V(lagged, vss) / disc_width))) / output_resistance;
    end
endmodule
