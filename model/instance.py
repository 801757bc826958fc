"""Instance lines of the channel model, written one way for every bench."""

PORTS = ("in", "vbl", "vth", "bleed_en", "hold_reset", "fast", "sh_out", "hold", "disc", "vss")
MODULE = "nespeak_channel"


def model_card(name="nespeak"):
    return f".model {name} {MODULE}"


def instance_line(name, nodes, parameters, model="nespeak"):
    """An ngspice N line; nodes is a mapping from port to net, or a sequence in port order."""
    if isinstance(nodes, dict):
        missing = [port for port in PORTS if port not in nodes]
        extra = [port for port in nodes if port not in PORTS]
        if missing or extra:
            raise ValueError(f"ports missing {missing}, unknown {extra}")
        nets = [nodes[port] for port in PORTS]
    else:
        nets = list(nodes)
        if len(nets) != len(PORTS):
            raise ValueError(f"{len(nets)} nets for {len(PORTS)} ports")
    if not name.lower().startswith("n"):
        name = "n" + name
    values = " ".join(f"{key}={float(value):.9g}" for key, value in parameters.items())
    return f"{name} {' '.join(nets)} {model} {values}".rstrip()
