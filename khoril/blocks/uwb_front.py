from ..params import CapArrayParams, GateParams, ResArrayParams
from .sheet import RAILS, Block, Instance, chain, inverter

PORTS = (("CLKD", "in"), ("FIRE", "in"), ("VB", "in"), ("YP", "out"), ("YN", "out"),
         ("VDD", "inout"), ("VSS", "inout"))

CELLS = {
    "fr_inv1": ("inv", GateParams(wn=1.0, wp=2.8, fingers=1)),
    "fr_inv2": ("inv", GateParams(wn=1.0, wp=2.8, fingers=2)),
    "fr_inv4": ("inv", GateParams(wn=1.0, wp=2.8, fingers=4)),
    "fr_nand": ("nand3", GateParams(wn=2.0, wp=2.85, fingers=1)),
    "fr_comb": ("inv", GateParams(wn=2.0, wp=5.6, fingers=4, split=True)),
    "fr_keep": ("inv", GateParams(wn=0.42, wp=0.42, l=1.0, fingers=1)),
    "fr_cap": ("capcc", CapArrayParams(unit_w=2.0, unit_l=4.0, units=8)),
    "fr_res": ("resarr", ResArrayParams(l=0.51, units=32, connection="parallel")),
}
WIDTH_STAGES = 7
DELAY_STAGES = 3


def block():
    instances = []

    # impulse: CLKD and its inverted copy delayed by the width chain
    instances += chain("w", ["fr_inv1"] * WIDTH_STAGES, "CLKD", "CLKN")
    instances.append(Instance("ximp", "fr_nand", {"A": "CLKD", "B": "CLKN", "C": "FIRE", "Y": "IMPN", **RAILS}))

    # gate drives, two inverters to the pull-up of XP against one, lightly sized, to the pull-down of XN
    instances += chain("p", ["fr_inv2", "fr_inv4"], "IMPN", "GPP")
    instances += chain("n", ["fr_inv1"], "IMPN", "GNN")
    instances += chain("dp", ["fr_inv2"] * DELAY_STAGES, "GPP", "GNP")
    instances += chain("dn", ["fr_inv2"] * (DELAY_STAGES - 1) + ["fr_inv4"], "GNN", "GPN")

    # combining stages and keepers
    instances.append(Instance("xcombp", "fr_comb", {"AP": "GPP", "AN": "GNP", "Y": "XP", **RAILS}))
    instances.append(Instance("xcombn", "fr_comb", {"AP": "GPN", "AN": "GNN", "Y": "XN", **RAILS}))
    instances.append(inverter("xkeepp", "fr_keep", "VDD", "XP"))
    instances.append(inverter("xkeepn", "fr_keep", "VSS", "XN"))

    # differentiators returned to VB
    instances.append(Instance("xcap", "fr_cap", {"TOPA": "YP", "BOTA": "XP", "TOPB": "YN", "BOTB": "XN",
                                                 "VSS": "VSS"}))
    instances.append(Instance("xres", "fr_res", {"A1": "YP", "A2": "VB", "B1": "YN", "B2": "VB",
                                                 "VSS": "VSS"}))
    return Block("uwb_front", PORTS, CELLS, tuple(instances))
