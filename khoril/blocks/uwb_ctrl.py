from ..params import DelayParams, GateParams, ParameterError
from .sheet import RAILS, Block, Instance, chain, inverter

PORTS = (("CLK", "in"), ("DATA", "in"), ("MODE", "in"), ("VBP", "in"), ("VBN", "in"),
         ("CLKD", "out"), ("FIRE", "out"), ("WIN", "out"), ("EN_A", "out"), ("EN_B", "out"),
         ("EN_AN", "out"), ("EN_BN", "out"), ("VDD", "inout"), ("VSS", "inout"))

CELLS = {
    "ct_inv1": ("inv", GateParams(wn=0.5, wp=1.4, fingers=1)),
    "ct_inv2": ("inv", GateParams(wn=1.0, wp=2.8, fingers=2)),
    "ct_dly": ("dly", DelayParams(wn=1.0, wp=2.8, fingers=4)),
    "ct_dbuf": ("inv", GateParams(wn=0.42, wp=1.2, fingers=1)),
    "ct_shot": ("nand3", GateParams(wn=2.0, wp=2.85, fingers=2)),
    "ct_win": ("inv", GateParams(wn=2.0, wp=5.6, fingers=2)),
    "ct_fire": ("nand2", GateParams(wn=1.0, wp=1.7, fingers=1)),
    "ct_en": ("nand3", GateParams(wn=3.0, wp=6.0, fingers=6)),
    "ct_enb": ("inv", GateParams(wn=6.0, wp=6.0, fingers=6)),
}

# stage counts, where a starved stage is a dly cell into a small inverter
LAUNCH_PLAIN = 2
LAUNCH_STARVED = 1
WINDOW_PLAIN = 13
WINDOW_STARVED = 1


def _starved(prefix, count, start, end):
    instances, net = [], start
    for index in range(1, count + 1):
        out = end if index == count else f"{prefix}{index}"
        instances.append(Instance(f"x{prefix}{index}", "ct_dly", {"A": net, "Y": f"{prefix}{index}n",
                                                                  "VBP": "VBP", "VBN": "VBN", **RAILS}))
        instances.append(inverter(f"x{prefix}{index}b", "ct_dbuf", f"{prefix}{index}n", out))
        net = out
    return instances


def block():
    if LAUNCH_PLAIN % 2 or WINDOW_PLAIN % 2 != 1 or min(LAUNCH_STARVED, WINDOW_STARVED) < 1:
        raise ParameterError(f"uwb_ctrl: {LAUNCH_PLAIN} launch and {WINDOW_PLAIN} window inverters "
                             "with at least one starved stage each; the launch count must be even "
                             "and the window count odd")
    instances = [inverter("xclk1", "ct_inv1", "CLK", "CLKI"),
                 inverter("xclk2", "ct_inv2", "CLKI", "CLKB")]

    # launch delay
    plain_end = "LPLAIN" if LAUNCH_PLAIN else "CLKB"
    instances += chain("lp", ["ct_inv1"] * LAUNCH_PLAIN, "CLKB", plain_end)
    instances += _starved("ls", LAUNCH_STARVED, plain_end, "CLKL")
    instances.append(inverter("xclkd1", "ct_inv1", "CLKL", "CLKLN"))
    instances.append(inverter("xclkd2", "ct_inv2", "CLKLN", "CLKD"))

    # the window's delayed clock continues from the launch chain, so its end follows the pulse
    instances += chain("wp", ["ct_inv1"] * WINDOW_PLAIN, "CLKL", "WPLAIN")
    instances += _starved("ws", WINDOW_STARVED, "WPLAIN", "CLKDN")

    # fire and the inverted data
    instances.append(inverter("xdatan", "ct_inv1", "DATA", "DATAN"))
    instances.append(inverter("xmoden", "ct_inv1", "MODE", "MODEN"))
    instances.append(Instance("xfire", "ct_fire", {"A": "DATAN", "B": "MODEN", "Y": "FIRE", **RAILS}))

    # window one-shot, which cannot glitch because CLKDN is low whenever DATA and FIRE move
    instances.append(Instance("xshot", "ct_shot", {"A": "CLKB", "B": "CLKDN", "C": "FIRE", "Y": "WINN",
                                                   **RAILS}))
    instances.append(inverter("xwin", "ct_win", "WINN", "WIN"))

    # enables, the same gates on both legs
    instances.append(Instance("xena", "ct_en", {"A": "WIN", "B": "DATA", "C": "VDD", "Y": "EN_AN", **RAILS}))
    instances.append(Instance("xenb", "ct_en", {"A": "WIN", "B": "DATAN", "C": "MODE", "Y": "EN_BN", **RAILS}))
    instances.append(inverter("xenab", "ct_enb", "EN_AN", "EN_A"))
    instances.append(inverter("xenbb", "ct_enb", "EN_BN", "EN_B"))
    return Block("uwb_ctrl", PORTS, CELLS, tuple(instances))
