from ..params import MirrorParams, PairParams
from .sheet import Block, Instance

PORTS = (("YP", "in"), ("YN", "in"), ("EN_A", "in"), ("EN_B", "in"), ("EN_AN", "in"), ("EN_BN", "in"),
         ("IBIAS", "in"), ("OUTP", "out"), ("OUTN", "out"), ("VSS", "inout"))

CELLS = {
    "drv_pair": ("pair", PairParams(w=4.69, l=0.5, units=16)),
    "drv_tail": ("mirror", MirrorParams(kind="n", w=6.0, l=0.5, ref_units=1, ratio=86,
                                        switch_w=1.5, switch_l=0.15)),
    "drv_cancel": ("pair", PairParams(w=6.5, l=0.5, units=6)),
}


def block():
    # leg B has the gates of leg A and crossed drains; the tails share one reference input
    instances = (
        Instance("xpaira", "drv_pair", {"INA": "YP", "INB": "YN", "DA": "OUTN", "DB": "OUTP",
                                        "S": "TAILA", "VSS": "VSS"}),
        Instance("xpairb", "drv_pair", {"INA": "YP", "INB": "YN", "DA": "OUTP", "DB": "OUTN",
                                        "S": "TAILB", "VSS": "VSS"}),
        Instance("xtaila", "drv_tail", {"IN": "IBIAS", "OUT": "TAILA", "EN": "EN_A", "VSS": "VSS"}),
        Instance("xtailb", "drv_tail", {"IN": "IBIAS", "OUT": "TAILB", "EN": "EN_B", "VSS": "VSS"}),
    )

    # a tail's output device gives gate charge back to IBIAS as it leaves triode, and a channel that
    # forms under IBIAS as the inverted enable falls takes it up again
    for leg in ("A", "B"):
        instances += (Instance(f"xcancel{leg.lower()}", "drv_cancel",
                               {"INA": "IBIAS", "INB": "IBIAS", "DA": f"EN_{leg}N", "DB": f"EN_{leg}N",
                                "S": f"EN_{leg}N", "VSS": "VSS"}),)
    return Block("uwb_driver", PORTS, CELLS, instances)
