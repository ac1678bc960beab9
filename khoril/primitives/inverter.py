from .stack import Column, Device, build

PORTS = ("A", "Y", "VDD", "VSS")
SPLIT_PORTS = ("AP", "AN", "Y", "VDD", "VSS")


def layout(name, params, build_dir="build"):
    gate_n, gate_p, ports = ("AN", "AP", SPLIT_PORTS) if params.split else ("A", "A", PORTS)
    n = Device("XN", params.wn, params.l, params.fingers, even="VSS", odd="Y", gate=gate_n)
    p = Device("XP", params.wp, params.l, params.fingers, even="VDD", odd="Y", gate=gate_p)
    levels = {("n", "Y"): "channel", ("p", "Y"): "channel"}
    return build(name, [Column(n, p)], levels, "Y", ports, build_dir)
