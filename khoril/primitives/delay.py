from .stack import Column, Device, build

PORTS = ("A", "Y", "VBP", "VBN", "VDD", "VSS")


def layout(name, params, build_dir="build"):
    """Current-starved inverter; the starving pair takes its gates from the bias mirrors."""
    inverter = Column(
        Device("XN", params.wn, params.l, params.fingers, even="Y", odd="n1", gate="A"),
        Device("XP", params.wp, params.l, params.fingers, even="Y", odd="p1", gate="A"))
    starve = Column(
        Device("XNS", params.wn, params.starve_l, params.fingers, even="VSS", odd="n1", gate="VBN"),
        Device("XPS", params.wp, params.starve_l, params.fingers, even="VDD", odd="p1", gate="VBP"))
    levels = {("n", "Y"): "channel", ("n", "n1"): "rail",
              ("p", "Y"): "channel", ("p", "p1"): "rail"}
    return build(name, [inverter, starve], levels, "Y", PORTS, build_dir)
