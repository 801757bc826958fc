# Channel model

`model/nespeak.va` is a continuous-time Verilog-A model of the whole analog channel, compiled by OpenVAF (`make model` writes `build/model/nespeak.osdi`) and loaded in ngspice with `pre_osdi` in the deck's control section. It has no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them and gives wrong results. Switching is written with tanh and softplus, and every state is the voltage of an internal node with a `ddt` term.

Its parameters are not typed in. `model/extract.py` simulates each block at the corner of the run, through the models and netlist that the sign-off tool gives a command bench, and fits the model's equations to the results. The model, rate and linearity benches each run the extraction again, so that nothing is shared between benches or cached.

## Ports

| Port | Direction | Function |
|---|---|---|
| in | input | signal current, positive into the pin, whose integral is the hit's charge |
| vbl | input | baseline reference, 0.65 V in the benches |
| vth | input | discriminator threshold, vbl + 20 mV in the benches |
| bleed_en, hold_reset, fast | input | logic, high above vdd / 2 |
| sh_out | output | shaper output |
| hold | output | held peak, through the buffer's output resistance |
| disc | output | discriminator, 0 to vdd |
| vss | supply | reference of every port |

The module is `nespeak_channel(in, vbl, vth, bleed_en, hold_reset, fast, sh_out, hold, disc, vss)`. `in` is a virtual ground of 1 kOhm (`in_conductance`) at `in_rest` (0 V). It takes the signal current alone, through the benches' 50 fF injection capacitor or from a current source, because the detector's 5 pF and its 1 nA leakage are already part of the extracted parameters. `model/instance.py` writes the model card and the instance line from a mapping of ports to nets and a parameter mapping, so that every bench writes the instance the same way. Every parameter is an instance parameter.

## Equations

Charge amplifier. The output drop `v` (the csa output falls by `v`) follows the signal current `i`, a share `f` of which leaves the detector slowly through `s`, and the reset, whose mirror gate `m` lags the output:

    ds/dt = f K i - s / tau_slow
    dv/dt = (1 - f) K i + s / tau_slow - R(m)
    tau_mirror dm/dt = v - m
    R(m) = (v_r / tau_reset) (exp(m / v_r) - 1)

Shaper. The pole-zero network passes the rate of the csa output plus the shaper's copy of the reset current, which leaves the signal and the residue `e` of the copy. A differentiator follows, then two second-order sections, then a soft compression, and the corr input sets the level:

    x = (1 - f) K i + s / tau_slow + e R(m)
    tau_diff dy/dt + y = G tau_diff x
    H1(s) = 1 / (tau_1^2 s^2 + tau_1 s / Q1 + 1),  H2(s) = 1 / (tau_2^2 s^2 + tau_2 s / Q2 + 1)
    pulse = V_c tanh(H2 H1 y / V_c)
    sh_out = shaper_rest + corr_gain (corr - corr_rest) + pulse

The active-RC shaper was first fitted with one real pole in each stage, as a CR-RC2 with the gain stage's zero. Its pulse rises later and more steeply than that shape allows (about 0.2 us of delay), because each stage's amplifier adds its own pole, and the fit left 16 mV rms on a 480 mV pulse. The two second-order sections leave about 1 mV rms and match the peak within 0.2 mV at 1 fC.

Baseline holder. A clipped transconductance integrates the error into its capacitor, with a larger gm and clip current while fast is high:

    C_h dcorr/dt = -I_clip tanh(g_m (sh_out - vbl - v_os) / I_clip)

Peak detector. A one-way follower charges the hold capacitor through a softplus of the lagged error. It follows vbl plus `peak_gain` times the shaper's excursion, less `peak_offset`, which together carry the held error of the transistor loop at the read. The bleed current discharges the capacitor while bleed_en is high, and hold_reset pulls it to vbl and stops the charging:

    tau_p dc/dt + c = vbl + A_p (sh_out - vbl) - V_p - V_hold
    I = (1 - reset) I_max tanh(g_p w softplus(c / w) / I_max)
    C_p dV_hold/dt = I - bleed I_bleed - reset g_reset (V_hold - vbl)

Hold buffer. A slew-limited first-order follower with an offset drives the pin through the buffer's output resistance:

    dV_b/dt = S tanh((V_hold + V_b_os - V_b) / (S tau_b)),  hold = V_b through R_b

Discriminator. A first-order lag of the overdrive goes through a steep tanh to 0..vdd:

    tau_d dd/dt + d = sh_out - vth - V_d_os,  disc = vdd (1 + tanh(d / w_d)) / 2

## Extraction

The blocks are simulated as in the channel, fed by the bias block from a 1 uA reference, with the same detector, injection and loads as the project's fixtures. Only block ports are probed.

| Deck | Blocks | Stimulus | Gives |
|---|---|---|---|
| front operating point | bias, csa, shaper | corr from a source, operating point and `tf` in Newton steps | corr_rest, corr_gain |
| holder | bias, baseline | sense swept -0.4 to 0.7 V about ref, corr held, normal and fast; ac at 1 kHz | holder parameters |
| front pulses | bias, csa, shaper with the baseline, discriminator and peak detector as loads | hits of 1, 3, 6 and 12 fC, 10 us apart, corr held where sh_out rests at vbl plus the holder offset | csa and shaper parameters |
| peak | bias, peak_core, hold_buffer | pulses of the fitted shaper shape of 30 mV to 0.75 V, the peak bench's bleed and reset sequence, a 20 nA test current out of the hold node, the bleed on after the last read | peak, hold capacitor, bleed, reset and buffer parameters |
| buffer | bias, hold_buffer | 1 uA load at the pin | buffer_resistance |
| discriminator | bias, discriminator | in swept about vth; steps from vbl to vth plus 3 to 100 mV | discriminator parameters |

The shaper is fitted at charges other than the five that the model bench compares, and its fit weighs each hit by the inverse of its height, so that small hits fit as well as large ones. The peak detector's dynamics are fitted to its hold voltage from the last fifth of each pulse's rise to its read, and `peak_offset` and `peak_gain` are then fitted to the held values alone, each weighed by what the comparison allows it (3 % or 2 mV). A fit that does not converge or leaves more than its limit of rms error stops the bench.

The values below are those that the model bench extracted at tt in the CI run on commit 12a2b1f.

| Parameter | Meaning | Extracted from | tt |
|---|---|---|---|
| csa_gain | charge gain, V/C | front pulses, csa output after each hit | 6.37e12 |
| csa_slow_share | share of the charge that leaves the detector slowly | same | 0.83 |
| csa_tau_slow | its time constant | same | 0.31 us |
| csa_tau_reset | reset time constant at rest | same | 9.73 us |
| csa_reset_slope | voltage per e-fold of the reset current | same | 172 mV |
| csa_tau_mirror | reset mirror gate lag | same | 0.19 us |
| shaper_gain | differentiator gain | front pulses, sh_out | 17.6 |
| shaper_tau_diff | differentiator time constant | same | 0.46 us |
| shaper_tau_first, shaper_q_first | first second-order section | same | 0.098 us, 1.56 |
| shaper_tau_second, shaper_q_second | second second-order section | same | 0.323 us, 0.64 |
| shaper_pz_residue | pole-zero copy's excess over the csa reset | same, from the tail | 0.018 |
| shaper_compression | soft limit of the pulse | same | 100 V (none found up to 12 fC) |
| shaper_rest | sh_out at corr_rest with no hit | same | 0.6461 V |
| corr_rest, corr_gain | corr for sh_out at vbl plus the holder offset, and the slope | front operating point | 0.7226 V, 0.681 |
| holder_gm, holder_clip | transconductance and clip current | holder sweep | 54.8 nS, 9.32 nA |
| holder_gm_fast, holder_clip_fast | the same in fast mode | holder sweep, fast high | 574 nS, 103 nA |
| holder_cap | corr capacitance | holder ac | 20.1 pF |
| holder_offset | input offset | holder sweep | -3.87 mV |
| peak_offset, peak_gain | held error at the read, as offset and gain | peak, held values | 1.33 mV, 1.0003 |
| peak_gm, peak_width, peak_tau, peak_current_max | follower dynamics | peak, hold voltage near each peak | 587 uS, 0.93 mV, 10 ns, 3.17 uA |
| hold_cap | hold node capacitance | peak, slope under the test current | 2.23 pF |
| bleed_current | bleed | peak, droop after the last read | 0.193 nA |
| reset_conductance | reset switch | peak, time to 10 % of the first reset | 102 uS |
| buffer_offset | buffer offset | peak, pin less hold node at the read of the two smallest pulses | -1.48 mV |
| buffer_tau, buffer_slew | buffer bandwidth and slew | peak, pin over the reset edges | 20 ns, 3.30 V/us |
| buffer_resistance | output resistance | buffer | 12.9 kOhm |
| disc_offset | trip point less vth | discriminator sweep | -0.025 mV |
| disc_tau | lag | discriminator steps | 68 ns |
| disc_width | tanh width, at most the sweep step of 0.05 mV | discriminator sweep | 0.05 mV |

The bleed current is the droop of the drawn stack at a held level near 1.4 V with the charging device off, in the 1.6 us after the bleed is switched on again, while the bleed gate is still settling. It is below the settled bleed of about 0.7 nA that the droop bench shows over 20 us, and it only moves the model during those first microseconds, because the bleed is off from detection to re-arm. `peak_tau` sits on its lower bound of 10 ns, five times the replica's integration step.

## Benches

| Bench | Runs | Figure |
|---|---|---|
| model | the extraction, then the peak bench's channel (csa, shaper, baseline, extracted peak_core, hold_buffer, discriminator, bias) and the model on the same hits of 16, 0.8, 8, 2 and 4 fC | `error_ratio`: the largest model error of the held amplitude, over max(3 % of the transistors' amplitude, 2 mV) |
| rate | the extraction, then the model under hits of 8 fC at 20k hits/s, arrival times from numpy's default_rng with seed 20 | `baseline_shift_mv` |
| linearity | the extraction, then the model under ten hits of 0.8 to 16 fC | `nonlinearity_pct` |

A held amplitude is the hold pin 1.4 us after sh_out crosses vth (as the peak bench reads it), less the mean of sh_out in the microsecond before the hit. The rate bench starts the hits after 0.1 ms of rest, lets the holder settle for 4 ms (its loop time constant, holder_cap / (holder_gm corr_gain), is 0.49 to 0.63 ms over the corners) and averages sh_out just before each hit over the next 6 ms. A hit within 6 us of the one before it is left out, because the level before it is that pulse. The figure is the magnitude of the change from the rest level, and `baseline_change_mv` prints it with its sign (negative is downward). Nonlinearity is the largest deviation of the held amplitudes from their least-squares line, as a share of the 16 fC amplitude.

## Results

Each figure is from the CI run on commit 12a2b1f, with peak_core from its extracted layout in the model bench's transistor channel.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model.error_ratio | at most 1 | 0.323 | 0.196 | 0.460 |
| rate.baseline_shift_mv | at most 20 | 5.17 | 5.76 | 4.30 |
| linearity.nonlinearity_pct (stretch) | at most 0.5 | 0.050 | 0.024 | 0.078 |

The worst model errors were -3.04 mV at 8 fC (tt), -1.48 mV at 8 fC (ss_cold) and +1.21 mV at 2 fC (ff_hot), which is 0.46 of its 2.6 mV allowance. The baseline holder's loop time constant was 0.54, 0.63 and 0.49 ms.

The baseline shift is well below the 14 mV (linear) and 10 mV (clipped) first estimated for the holder, which assumed a larger pulse area. The linear shift is the rate times the pulse area, 20k/s times about 0.41 uVs at 8 fC, about 8 mV at tt. The holder clips at 9.3 nA, about 0.17 V of error, so during each pulse it removes only its clip current, which brings the shift to 5 mV. Because the holder clips, a circuit slip that enlarges the pulse moves the shift little. A half-size csa feedback capacitor (the planted fault below) even lowers it, to 1.90 mV at tt on commit 612e971, because the pole-zero network no longer matches the reset and its undershoot takes area back.

## Planted fault

`tests/faults/csa_feedback_half.patch` draws the csa feedback capacitor as a 6.2 um square instead of 9 um. The extracted charge gain nearly doubles, and the 16 fC hit swings sh_out by 0.9 to 1.2 V, beyond the hits and pulses that the fits saw. In a patched copy, the model bench gave an error ratio of 2.21 at tt on commit a1a46b0, and 1.92 at ss_cold and 1.39 at ff_hot on commit 612e971, whose extraction differs only in the discriminator's sweep. The fault is listed with `fails = "spec:model_agreement"`. The rate bench on the same patched copy gave 1.90 mV at tt (commit 612e971), so the baseline shift row does not catch it.

With the reset resistor in the csa, a patched copy of commit 09a96fd gave error ratios of 2.12 at tt and from 1.02 upward at ss_cold and ff_hot (`signoff sim signoff/nespeak.toml model --corner tt,ss_cold,ff_hot`), and the CI run on commit 12a2b1f reported the fault caught with error ratios of 1.62, 2.78 and 2.37 at tt, ss_cold and ff_hot. The catch rests on the model's fitted range, which the slip leaves, more than on a figure moving past its limit.
