from .stack import Column, Device, build

PORTS = ("A", "Y", "VDD", "VSS")


def layout(name, params, build_dir="build"):
    n = Device("XN", params.wn, params.l, params.fingers, even="VSS", odd="Y", gate="A")
    p = Device("XP", params.wp, params.l, params.fingers, even="VDD", odd="Y", gate="A")
    levels = {("n", "Y"): "channel", ("p", "Y"): "channel"}
    return build(name, [Column(n, p)], levels, "Y", PORTS, build_dir)
