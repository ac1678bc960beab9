from ..params import CapArrayParams, GateParams, MirrorParams, PairParams, PnpArrayParams, ResArrayParams
from .sheet import RAILS, Block, Instance

PORTS = (("IBIAS", "out"), ("VBP", "out"), ("VBN", "out"), ("VB", "out"),
         ("VDD", "inout"), ("VSS", "inout"))

CELLS = {
    "bias_pnp": ("pnparr", PnpArrayParams(rows=3, columns=3)),
    # 16 units, so the resistor's own mismatch stays near 0.2 % of IBIAS
    "bias_res": ("resarr", ResArrayParams(l=20.0, units=8, connection="parallel")),
    "bias_amp": ("pair", PairParams(w=12.0, l=4.0, units=2)),
    "bias_load": ("mirror", MirrorParams(kind="p", w=20.0, l=2.0, ref_units=2, ratio=1)),
    "bias_core": ("pair", PairParams(kind="p", w=20.0, l=2.0, units=2)),
    "bias_out": ("pair", PairParams(kind="p", w=20.0, l=2.0, units=8)),
    "bias_aux": ("pair", PairParams(kind="p", w=4.4, l=2.0, units=2)),
    "bias_nfeed": ("mirror", MirrorParams(kind="n", w=1.0, l=2.0, ref_units=1, ratio=8)),
    "bias_vfeed": ("mirror", MirrorParams(kind="n", w=1.0, l=2.0, ref_units=1, ratio=4)),
    "bias_vbp": ("mirror", MirrorParams(kind="p", w=1.4, l=0.5, ref_units=1, ratio=2)),
    "bias_vbn": ("mirror", MirrorParams(kind="n", w=1.0, l=0.5, ref_units=1, ratio=2)),
    "bias_pull": ("inv", GateParams(wn=0.42, wp=0.42, l=4.0)),
    "bias_kick": ("inv", GateParams(wn=1.0, wp=0.42, split=True)),
    "bias_divtop": ("resarr", ResArrayParams(l=5.04, units=4, connection="series")),
    # the base tap sits near 0.24 V and VB near 1.2 V
    "bias_divmid": ("resarr", ResArrayParams(l=5.64, units=4, connection="series")),
    "bias_divbase": ("resarr", ResArrayParams(l=7.95, units=2, connection="series")),
    "bias_vbcap": ("pair", PairParams(w=6.0, l=4.0, units=10)),
    "bias_dec": ("capcc", CapArrayParams(unit_w=10.0, unit_l=10.0, units=4)),
}


def block():
    instances = (
        # ptat core; both bases sit on a divider tap, so the emitters clear the pair and its tail
        Instance("xpnp", "bias_pnp", {"E1": "EMIT1", "EN": "EMIT8", "B": "BASE", "C": "VSS"}),
        Instance("xres", "bias_res", {"A1": "RTOP", "A2": "RMID", "B1": "RMID", "B2": "EMIT8",
                                      "VSS": "VSS"}),
        Instance("xcore", "bias_core", {"INA": "PBIAS", "INB": "PBIAS", "DA": "EMIT1", "DB": "RTOP",
                                        "S": "VDD", "VDD": "VDD"}),

        # error amplifier driving PBIAS, mirror load at the branches' current density
        Instance("xamp", "bias_amp", {"INA": "RTOP", "INB": "EMIT1", "DA": "OLOAD", "DB": "PBIAS",
                                      "S": "TAIL", "VSS": "VSS"}),
        Instance("xload", "bias_load", {"IN": "OLOAD", "OUT": "PBIAS", "VDD": "VDD"}),
        Instance("xtail", "bias_nfeed", {"IN": "NBIAS", "OUT": "TAIL", "VSS": "VSS"}),

        # outputs straight from PBIAS
        Instance("xout", "bias_out", {"INA": "PBIAS", "INB": "PBIAS", "DA": "IBIAS", "DB": "IBIAS",
                                      "S": "VDD", "VDD": "VDD"}),
        Instance("xaux", "bias_aux", {"INA": "PBIAS", "INB": "PBIAS", "DA": "NBIAS", "DB": "NBIAS",
                                      "S": "VDD", "VDD": "VDD"}),

        # starving biases
        Instance("xvbpfeed", "bias_vfeed", {"IN": "NBIAS", "OUT": "VBP", "VSS": "VSS"}),
        Instance("xvbp", "bias_vbp", {"IN": "VBP", "OUT": "VBN", "VDD": "VDD"}),
        Instance("xvbn", "bias_vbn", {"IN": "VBN", "OUT": "START", "VSS": "VSS"}),

        # start-up
        Instance("xpull", "bias_pull", {"A": "VSS", "Y": "START", **RAILS}),
        Instance("xkick", "bias_kick", {"AP": "VDD", "AN": "START", "Y": "PBIAS", **RAILS}),

        # vb divider with the base tap
        Instance("xdivtop", "bias_divtop", {"A1": "VDD", "A2": "DIVHIGH", "B1": "DIVHIGH", "B2": "VB",
                                            "VSS": "VSS"}),
        Instance("xdivmid", "bias_divmid", {"A1": "VB", "A2": "DIVMID", "B1": "DIVMID", "B2": "DIVLOW",
                                            "VSS": "VSS"}),
        Instance("xdivbase", "bias_divbase", {"A1": "DIVLOW", "A2": "BASE", "B1": "BASE", "B2": "VSS",
                                              "VSS": "VSS"}),
        # a leg that turns on draws its channel charge from VB through the differentiator resistors;
        # the divider alone let VB sag 0.14 V in the window and creep over the pattern
        Instance("xvbcap", "bias_vbcap", {"INA": "VB", "INB": "VB", "DA": "VSS", "DB": "VSS", "S": "VSS",
                                          "VSS": "VSS"}),
        Instance("xdec", "bias_dec", {"TOPA": "VB", "BOTA": "VSS", "TOPB": "VB", "BOTB": "VSS",
                                      "VSS": "VSS"}),
    )
    return Block("uwb_bias", PORTS, CELLS, instances)
