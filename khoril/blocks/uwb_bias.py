from ..params import CapArrayParams, GateParams, MirrorParams, PairParams, PnpArrayParams, ResArrayParams
from .sheet import RAILS, Block, Instance

PORTS = (("IBIAS", "out"), ("VBP", "out"), ("VBN", "out"), ("VB", "out"),
         ("VDD", "inout"), ("VSS", "inout"))

CELLS = {
    "bias_pnp": ("pnparr", PnpArrayParams(rows=3, columns=3)),
    # 12 % above the value for 50 uA per leg: the extracted 1:8 array reads about 6 % more dVBE,
    # and the energy rows want the rest
    "bias_res": ("resarr", ResArrayParams(l=1.89, units=2, connection="parallel")),
    "bias_shift": ("resarr", ResArrayParams(l=5.04, units=2, connection="series")),
    "bias_amp": ("pair", PairParams(w=2.0, l=0.5, units=4)),
    "bias_load": ("mirror", MirrorParams(kind="p", w=1.0, l=1.0, ref_units=2, ratio=1)),
    "bias_branch": ("mirror", MirrorParams(kind="p", w=1.0, l=1.0, ref_units=1, ratio=8)),
    "bias_vbnfeed": ("mirror", MirrorParams(kind="p", w=1.0, l=1.0, ref_units=1, ratio=10)),
    "bias_feed": ("mirror", MirrorParams(kind="p", w=1.0, l=1.0, ref_units=1, ratio=2)),
    "bias_tail": ("mirror", MirrorParams(kind="n", w=1.0, l=2.0, ref_units=1, ratio=8)),
    "bias_vbpfeed": ("mirror", MirrorParams(kind="n", w=1.0, l=2.0, ref_units=1, ratio=10)),
    "bias_vbp": ("mirror", MirrorParams(kind="p", w=2.8, l=0.5, ref_units=1, ratio=4)),
    "bias_vbn": ("mirror", MirrorParams(kind="n", w=1.0, l=0.5, ref_units=1, ratio=2)),
    "bias_pull": ("inv", GateParams(wn=0.42, wp=0.42, l=4.0)),
    "bias_kick": ("inv", GateParams(wn=1.0, wp=0.42, split=True)),
    "bias_divtop": ("resarr", ResArrayParams(l=5.04, units=2, connection="series")),
    "bias_divbot": ("resarr", ResArrayParams(l=5.04, units=4, connection="series")),
    "bias_vbcap": ("pair", PairParams(w=6.0, l=4.0, units=10)),
    "bias_dec": ("capcc", CapArrayParams(unit_w=10.0, unit_l=10.0, units=4)),
}


def block():
    instances = (
        # ptat core
        Instance("xpnp", "bias_pnp", {"E1": "EMIT1", "EN": "EMIT8", "B": "VSS", "C": "VSS"}),
        Instance("xres", "bias_res", {"A1": "RTOP", "A2": "RMID", "B1": "RMID", "B2": "EMIT8",
                                      "VSS": "VSS"}),

        # the emitters sit too low for the n pair and its tail, so both branches are lifted by
        # equal resistors that carry equal currents
        Instance("xshift", "bias_shift", {"A1": "SHIFT1", "A2": "EMIT1", "B1": "SHIFT8", "B2": "RTOP",
                                          "VSS": "VSS"}),
        Instance("xamp", "bias_amp", {"INA": "SHIFT1", "INB": "SHIFT8", "DA": "PBIAS", "DB": "PLOAD",
                                      "S": "TAIL", "VSS": "VSS"}),

        # both halves of the load cell form one diode the size of the PBIAS diodes, so both drains
        # of the pair sit at the same voltage
        Instance("xload", "bias_load", {"IN": "PLOAD", "OUT": "PLOAD", "VDD": "VDD"}),

        # copies of the PBIAS diode current
        Instance("xbranch1", "bias_branch", {"IN": "PBIAS", "OUT": "SHIFT1", "VDD": "VDD"}),
        Instance("xbranch8", "bias_branch", {"IN": "PBIAS", "OUT": "SHIFT8", "VDD": "VDD"}),
        Instance("xvbnfeed", "bias_vbnfeed", {"IN": "PBIAS", "OUT": "VBN", "VDD": "VDD"}),
        Instance("xfeed", "bias_feed", {"IN": "PBIAS", "OUT": "NBIAS", "VDD": "VDD"}),

        # the tail must be exactly twice the PBIAS current, or the loop settles with the
        # emitters apart
        Instance("xtail", "bias_tail", {"IN": "NBIAS", "OUT": "TAIL", "VSS": "VSS"}),

        # starving biases and the driver's reference
        Instance("xvbpfeed", "bias_vbpfeed", {"IN": "NBIAS", "OUT": "VBP", "VSS": "VSS"}),
        Instance("xvbp", "bias_vbp", {"IN": "VBP", "OUT": "IBIAS", "VDD": "VDD"}),
        Instance("xvbn", "bias_vbn", {"IN": "VBN", "OUT": "START", "VSS": "VSS"}),

        # start-up
        Instance("xpull", "bias_pull", {"A": "VSS", "Y": "START", **RAILS}),
        Instance("xkick", "bias_kick", {"AP": "VDD", "AN": "START", "Y": "PBIAS", **RAILS}),

        # vb divider and decoupling
        Instance("xdivtop", "bias_divtop", {"A1": "VDD", "A2": "DIVHIGH", "B1": "DIVHIGH", "B2": "VB",
                                            "VSS": "VSS"}),
        Instance("xdivbot", "bias_divbot", {"A1": "VB", "A2": "DIVLOW", "B1": "DIVLOW", "B2": "VSS",
                                            "VSS": "VSS"}),
        # a leg that turns on draws its channel charge from VB through the differentiator resistors;
        # the divider alone let VB sag 0.14 V in the window and creep over the pattern
        Instance("xvbcap", "bias_vbcap", {"INA": "VB", "INB": "VB", "DA": "VSS", "DB": "VSS", "S": "VSS",
                                          "VSS": "VSS"}),
        Instance("xdec", "bias_dec", {"TOPA": "VB", "BOTA": "VSS", "TOPB": "VB", "BOTB": "VSS",
                                      "VSS": "VSS"}),
    )
    return Block("uwb_bias", PORTS, CELLS, instances)
