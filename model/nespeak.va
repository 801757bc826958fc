`include "constants.vams"
`include "disciplines.vams"

module nespeak_channel(in, vbl, vth, bleed_en, hold_reset, fast, sh_out, hold, disc, vss);
    inout in, vss;
    input vbl, vth, bleed_en, hold_reset, fast;
    output sh_out, hold, disc;
    electrical in, vbl, vth, bleed_en, hold_reset, fast, sh_out, hold, disc, vss;

    // states, each the voltage of a node of its own
    electrical csa_drop, csa_slow, csa_mirror;
    electrical differentiated, first, first_rate, second, second_rate;
    electrical corr, compared, hold_cap_node, buffer_node, disc_lag;

    // supply and logic
    (* type="instance" *) parameter real vdd = 1.8 from (0:inf);
    (* type="instance" *) parameter real logic_width = 0.05 from (0:inf);

    // charge amplifier
    (* type="instance" *) parameter real in_rest = 0.0;
    (* type="instance" *) parameter real in_conductance = 1e-3 from (0:inf);
    (* type="instance" *) parameter real csa_gain = 6.4e12 from (0:inf);
    (* type="instance" *) parameter real csa_slow_share = 0.0 from [0:1);
    (* type="instance" *) parameter real csa_tau_slow = 0.4e-6 from (0:inf);
    (* type="instance" *) parameter real csa_tau_reset = 6.4e-6 from (0:inf);
    (* type="instance" *) parameter real csa_reset_slope = 0.05 from (0:inf);
    (* type="instance" *) parameter real csa_tau_mirror = 0.3e-6 from (0:inf);

    // shaper
    (* type="instance" *) parameter real shaper_gain = 17.3;
    (* type="instance" *) parameter real shaper_tau_diff = 0.46e-6 from (0:inf);
    (* type="instance" *) parameter real shaper_tau_first = 0.12e-6 from (0:inf);
    (* type="instance" *) parameter real shaper_q_first = 1.25 from (0:inf);
    (* type="instance" *) parameter real shaper_tau_second = 0.36e-6 from (0:inf);
    (* type="instance" *) parameter real shaper_q_second = 0.79 from (0:inf);
    (* type="instance" *) parameter real shaper_pz_residue = 0.0;
    (* type="instance" *) parameter real shaper_compression = 10.0 from (0:inf);
    (* type="instance" *) parameter real shaper_rest = 0.65;
    (* type="instance" *) parameter real corr_rest = 0.73;
    (* type="instance" *) parameter real corr_gain = 0.72;

    // baseline holder
    (* type="instance" *) parameter real holder_gm = 47e-9 from (0:inf);
    (* type="instance" *) parameter real holder_clip = 9e-9 from (0:inf);
    (* type="instance" *) parameter real holder_gm_fast = 500e-9 from (0:inf);
    (* type="instance" *) parameter real holder_clip_fast = 100e-9 from (0:inf);
    (* type="instance" *) parameter real holder_cap = 20e-12 from (0:inf);
    (* type="instance" *) parameter real holder_offset = 0.0;

    // peak detector
    (* type="instance" *) parameter real peak_offset = 0.0;
    (* type="instance" *) parameter real peak_gain = 1.0 from (0:inf);
    (* type="instance" *) parameter real peak_gm = 300e-6 from (0:inf);
    (* type="instance" *) parameter real peak_width = 1e-3 from (0:inf);
    (* type="instance" *) parameter real peak_tau = 10e-9 from (0:inf);
    (* type="instance" *) parameter real peak_current_max = 3e-6 from (0:inf);
    (* type="instance" *) parameter real hold_cap = 2e-12 from (0:inf);
    (* type="instance" *) parameter real bleed_current = 0.5e-9 from [0:inf);
    (* type="instance" *) parameter real reset_conductance = 100e-6 from (0:inf);

    // hold buffer
    (* type="instance" *) parameter real buffer_offset = 0.0;
    (* type="instance" *) parameter real buffer_tau = 20e-9 from (0:inf);
    (* type="instance" *) parameter real buffer_slew = 2e6 from (0:inf);
    (* type="instance" *) parameter real buffer_resistance = 13e3 from (0:inf);

    // discriminator
    (* type="instance" *) parameter real disc_offset = 0.0;
    (* type="instance" *) parameter real disc_tau = 50e-9 from (0:inf);
    (* type="instance" *) parameter real disc_width = 1e-3 from (0:inf);

    (* type="instance" *) parameter real output_resistance = 100 from (0:inf);

    real state_conductance, time_unit, hold_leak;
    real fast_on, bleed_on, reset_on;
    real signal_current, signal_rate, reset_rate, shaper_input, pulse, shaper_level;
    real gm, clip, error, drive, charging, hold_top, buffer_step;

    analog begin
        state_conductance = 1e-3;
        time_unit = 1e-6;
        hold_leak = 1e-15;

        // logic inputs
        fast_on = 0.5 * (1 + tanh((V(fast, vss) - vdd / 2) / logic_width));
        bleed_on = 0.5 * (1 + tanh((V(bleed_en, vss) - vdd / 2) / logic_width));
        reset_on = 0.5 * (1 + tanh((V(hold_reset, vss) - vdd / 2) / logic_width));

        // charge amplifier
        // in is a virtual ground, and every volt of csa_drop is a volt that the output fell.
        // A share of the charge leaves the detector slowly, and the reset mirror's gate lags the output.
        signal_current = in_conductance * (V(in, vss) - in_rest);
        I(in, vss) <+ signal_current;
        signal_rate = csa_gain * signal_current;
        reset_rate = csa_reset_slope / csa_tau_reset * (limexp(V(csa_mirror, vss) / csa_reset_slope) - 1);
        I(csa_slow, vss) <+ state_conductance * time_unit * (ddt(V(csa_slow, vss))
            - csa_slow_share * signal_rate + V(csa_slow, vss) / csa_tau_slow);
        I(csa_drop, vss) <+ state_conductance * time_unit * (ddt(V(csa_drop, vss))
            - (1 - csa_slow_share) * signal_rate - V(csa_slow, vss) / csa_tau_slow + reset_rate);
        I(csa_mirror, vss) <+ state_conductance * (csa_tau_mirror * ddt(V(csa_mirror, vss)) + V(csa_mirror, vss) - V(csa_drop, vss));

        // shaper
        // The pole-zero network passes the rate of the csa output plus its copy of the reset
        // current, which leaves the signal rate and the copy's residue.
        shaper_input = (1 - csa_slow_share) * signal_rate + V(csa_slow, vss) / csa_tau_slow + shaper_pz_residue * reset_rate;
        I(differentiated, vss) <+ state_conductance * (shaper_tau_diff * ddt(V(differentiated, vss)) + V(differentiated, vss)
            - shaper_gain * shaper_tau_diff * shaper_input);
        I(first, vss) <+ state_conductance * (shaper_tau_first * ddt(V(first, vss)) - V(first_rate, vss));
        I(first_rate, vss) <+ state_conductance * (shaper_tau_first * ddt(V(first_rate, vss))
            - V(differentiated, vss) + V(first, vss) + V(first_rate, vss) / shaper_q_first);
        I(second, vss) <+ state_conductance * (shaper_tau_second * ddt(V(second, vss)) - V(second_rate, vss));
        I(second_rate, vss) <+ state_conductance * (shaper_tau_second * ddt(V(second_rate, vss))
            - V(first, vss) + V(second, vss) + V(second_rate, vss) / shaper_q_second);
        pulse = shaper_compression * tanh(V(second, vss) / shaper_compression);
        shaper_level = shaper_rest + corr_gain * (V(corr, vss) - corr_rest) + pulse;
        I(sh_out, vss) <+ (V(sh_out, vss) - shaper_level) / output_resistance;

        // baseline holder
        gm = holder_gm + fast_on * (holder_gm_fast - holder_gm);
        clip = holder_clip + fast_on * (holder_clip_fast - holder_clip);
        error = shaper_level - V(vbl, vss) - holder_offset;
        I(corr, vss) <+ holder_cap * ddt(V(corr, vss)) + clip * tanh(gm * error / clip);

        // peak detector
        // The hold follows vbl plus peak_gain times the shaper's excursion, less peak_offset, which
        // carries the held error of the transistor loop as a function of the amplitude.
        drive = peak_gm * peak_width * ln(1 + limexp(V(compared, vss) / peak_width));
        charging = (1 - reset_on) * peak_current_max * tanh(drive / peak_current_max);
        hold_top = V(hold_cap_node, vss);
        I(compared, vss) <+ state_conductance * (peak_tau * ddt(V(compared, vss)) + V(compared, vss)
            - (V(vbl, vss) + peak_gain * (shaper_level - V(vbl, vss)) - peak_offset - hold_top));
        I(hold_cap_node, vss) <+ hold_cap * ddt(V(hold_cap_node, vss)) - charging + bleed_on * bleed_current
            + (reset_on * reset_conductance + hold_leak) * (V(hold_cap_node, vss) - V(vbl, vss));

        // hold buffer
        buffer_step = hold_top + buffer_offset - V(buffer_node, vss);
        I(buffer_node, vss) <+ state_conductance * time_unit * (ddt(V(buffer_node, vss))
            - buffer_slew * tanh(buffer_step / (buffer_slew * buffer_tau)));
        I(hold, vss) <+ (V(hold, vss) - V(buffer_node, vss)) / buffer_resistance;

        // discriminator
        I(disc_lag, vss) <+ state_conductance * (disc_tau * ddt(V(disc_lag, vss)) + V(disc_lag, vss)
            - (shaper_level - V(vth, vss) - disc_offset));
        I(disc, vss) <+ (V(disc, vss) - 0.5 * vdd * (1 + tanh(V(disc_lag, vss) / disc_width))) / output_resistance;
    end
endmodule
