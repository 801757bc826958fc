"""Stimuli and decks that the model, rate and linearity benches share."""

from model import spice
from model.instance import PORTS, instance_line, model_card

INJECTION = 50e-15
EDGE = 2e-9
BLEED_OFF = 0.35e-6
RESET_FROM = 5.5e-6
RESET_TO = 6e-6
FIRST_RESET = 1e-6


def hit_sequence(hits, vdd):
    """PWL text of the injection step source, bleed_en and hold_reset for hits of (time, charge),
    each re-armed as the peak bench does it: bleed off after the hit, reset 5.5 to 6 us after it."""
    injection = [(0, 0)]
    bleed = [(0, vdd)]
    reset = [(0, vdd), (FIRST_RESET, vdd), (FIRST_RESET + EDGE, 0)]
    level = 0.0
    for time, charge in hits:
        injection += [(time, level), (time + EDGE, level + charge / INJECTION)]
        level += charge / INJECTION
        bleed += [(time + BLEED_OFF, vdd), (time + BLEED_OFF + EDGE, 0), (time + RESET_TO, 0), (time + RESET_TO + EDGE, vdd)]
        reset += [(time + RESET_FROM, 0), (time + RESET_FROM + EDGE, vdd), (time + RESET_TO, vdd), (time + RESET_TO + EDGE, 0)]
    return (f"vinj inj_source 0 pwl({spice.pwl(injection)})\n"
            f"vbleed bleed_source 0 pwl({spice.pwl(bleed)})\n"
            "rbleed bleed_source bleed_en 100\n"
            f"vreset reset_source 0 pwl({spice.pwl(reset)})\n"
            "rreset reset_source hold_reset 100\n")


def transistor_body(stimulus):
    """The channel as in the peak bench: fixture, threshold, front end, peak detector and its pin load."""
    benches = spice.ROOT / "benches"
    return f""".param vth_offset=0.02
.include {benches / "fixture.inc"}
.include {benches / "threshold.inc"}
.include {benches / "front.inc"}
{stimulus}
xpeak vdd 0 sh_out hold vbl bleed_en hold_reset ib_peak ib_buffer peak
cw_bleed_en bleed_en 0 15f
cw_hold_reset hold_reset 0 15f
chold hold 0 10p
.include {spice.ROOT / "spice" / "peak.spice"}
"""


def model_body(parameters, stimulus, injection="charge"):
    """The model with the fixture's references and pin load. in takes the signal current alone,
    through the 50 fF injection or from a current source, because the detector's capacitance and
    leakage are part of the extracted parameters."""
    source = ("rinj inj_source inj 50\ncinj inj in 50f\n" if injection == "charge" else "")
    return f""".param vdd={parameters["vdd"]:.6g}
.param vth_offset=0.02
vvbl vbl_source 0 0.65
rvbl vbl_source vbl 1k
cvbl vbl 0 100n
.include {spice.ROOT / "benches" / "threshold.inc"}
{source}{stimulus}
vfast fast 0 0
{loaded_model(parameters)}"""


def loaded_model(parameters):
    """The model on nets named as its ports, with the wire and pin loads of the channel."""
    nodes = {port: "0" if port == "vss" else port for port in PORTS}
    return f"""{model_card()}
{instance_line("nchannel", nodes, parameters)}
cw_sh_out sh_out 0 40f
cdisc disc 0 5f
cw_bleed_en bleed_en 0 15f
cw_hold_reset hold_reset 0 15f
chold hold 0 10p
"""


def print_parameters(parameters):
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
