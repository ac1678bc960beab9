from ..params import DelayParams, GateParams, ParameterError
from .sheet import RAILS, Block, Instance, chain, inverter

PORTS = (("CLK", "in"), ("DATA", "in"), ("MODE", "in"), ("VBP", "in"), ("VBN", "in"),
         ("CLKD", "out"), ("FIRE", "out"), ("WIN", "out"), ("EN_A", "out"), ("EN_B", "out"),
         ("EN_AN", "out"), ("EN_BN", "out"), ("VDD", "inout"), ("VSS", "inout"))

CELLS = {
    "ct_inv1": ("inv", GateParams(wn=0.5, wp=1.4, fingers=1)),
    "ct_inv2": ("inv", GateParams(wn=1.0, wp=2.8, fingers=2)),
    "ct_dly": ("dly", DelayParams(wn=1.0, wp=2.8, fingers=4)),
    # shorter starving devices, so the launch delay keeps the tail on no longer than needed
    "ct_ldly": ("dly", DelayParams(wn=1.0, wp=2.8, fingers=4, starve_l=0.3)),
    "ct_dbuf": ("inv", GateParams(wn=0.42, wp=1.2, fingers=1)),
    "ct_shot": ("nand3", GateParams(wn=2.0, wp=2.85, fingers=2)),
    "ct_win": ("inv", GateParams(wn=2.0, wp=5.6, fingers=2)),
    "ct_fire": ("nand2", GateParams(wn=1.0, wp=1.7, fingers=1)),
    "ct_gate": ("nand2", GateParams(wn=1.0, wp=1.4, fingers=1)),
    "ct_en": ("nand3", GateParams(wn=2.0, wp=3.0, fingers=2)),
    "ct_enb": ("inv", GateParams(wn=4.0, wp=6.0, fingers=4)),
    "ct_enn": ("inv", GateParams(wn=4.0, wp=4.0, fingers=4)),
}

# stage counts, where a starved stage is a dly cell into a small inverter
LAUNCH_PLAIN = 2
LAUNCH_STARVED = 1
WINDOW_PLAIN = 9
WINDOW_STARVED = 1


def _starved(prefix, count, start, end, stage="ct_dly", last="ct_dbuf"):
    instances, net = [], start
    for index in range(1, count + 1):
        out = end if index == count else f"{prefix}{index}"
        instances.append(Instance(f"x{prefix}{index}", stage, {"A": net, "Y": f"{prefix}{index}n",
                                                                  "VBP": "VBP", "VBN": "VBN", **RAILS}))
        instances.append(inverter(f"x{prefix}{index}b", last if index == count else "ct_dbuf",
                                  f"{prefix}{index}n", out))
        net = out
    return instances


def block():
    if LAUNCH_PLAIN % 2 or LAUNCH_PLAIN < 2 or WINDOW_PLAIN % 2 != 1 or min(LAUNCH_STARVED, WINDOW_STARVED) < 1:
        raise ParameterError(f"uwb_ctrl: {LAUNCH_PLAIN} launch and {WINDOW_PLAIN} window inverters "
                             "with at least one starved stage each; the launch count must be even and at "
                             "least 2 (the gate NAND2 is one of them), and the window count odd")
    instances = [inverter("xclk1", "ct_inv1", "CLK", "CLKI"),
                 inverter("xclk2", "ct_inv2", "CLKI", "CLKB")]

    # launch delay, gated so that a slot without a pulse leaves the launch and window chains still
    instances.append(Instance("xgate", "ct_gate", {"A": "CLKB", "B": "FIRED", "Y": "CLKG", **RAILS}))
    instances += chain("lp", ["ct_inv2"] * (LAUNCH_PLAIN - 1), "CLKG", "LPLAIN")

    # the window and the enables open two plain gates after the launch chain's plain part
    instances += chain("wd", ["ct_inv1", "ct_inv2"], "LPLAIN", "LWIN")
    instances += _starved("ls", LAUNCH_STARVED, "LPLAIN", "CLKL", stage="ct_ldly")
    instances.append(inverter("xclkd1", "ct_inv1", "CLKL", "CLKLN"))
    instances.append(inverter("xclkd2", "ct_inv2", "CLKLN", "CLKD"))

    # the window's delayed clock continues from the launch chain, so its end follows the pulse
    instances += chain("wp", ["ct_inv1"] * WINDOW_PLAIN, "CLKL", "WPLAIN")
    instances += _starved("ws", WINDOW_STARVED, "WPLAIN", "CLKDN", last="ct_inv2")

    # fire and the inverted data
    instances.append(inverter("xdatan", "ct_inv1", "DATA", "DATAN"))
    instances.append(inverter("xmoden", "ct_inv1", "MODE", "MODEN"))
    instances.append(Instance("xfire", "ct_fire", {"A": "DATAN", "B": "MODEN", "Y": "FIRE", **RAILS}))

    # FIRE moves as CLK falls, and the late copy moves only once CLKB is low
    instances += chain("fd", ["ct_inv1"] * 2, "FIRE", "FIRED")

    # window one-shot, which cannot glitch because CLKDN is low whenever DATA and FIRE move
    instances.append(Instance("xshot", "ct_shot", {"A": "LWIN", "B": "CLKDN", "C": "FIRED", "Y": "WINN",
                                                   **RAILS}))
    instances.append(inverter("xwin", "ct_win", "WINN", "WIN"))

    # leg B fires on a '0' in bpsk only
    instances.append(Instance("xdatb", "ct_fire", {"A": "DATAN", "B": "MODE", "Y": "DATBN", **RAILS}))
    instances.append(inverter("xdatbi", "ct_inv1", "DATBN", "DATB"))

    # enables, each its own one-shot beside WIN with the same gates on both legs, so a tail opens and
    # closes two gates after the chain edges. the inverted enables follow the enables, so the tail
    # switch opens before the cancel devices give their charge back to IBIAS
    instances.append(Instance("xena", "ct_en", {"A": "LWIN", "B": "CLKDN", "C": "DATA", "Y": "ENAI", **RAILS}))
    instances.append(Instance("xenb", "ct_en", {"A": "LWIN", "B": "CLKDN", "C": "DATB", "Y": "ENBI", **RAILS}))
    instances.append(inverter("xenab", "ct_enb", "ENAI", "EN_A"))
    instances.append(inverter("xenbb", "ct_enb", "ENBI", "EN_B"))
    instances.append(inverter("xenan", "ct_enn", "EN_A", "EN_AN"))
    instances.append(inverter("xenbn", "ct_enn", "EN_B", "EN_BN"))
    return Block("uwb_ctrl", PORTS, CELLS, tuple(instances))
