from ..params import MirrorParams, PairParams
from .sheet import Block, Instance

PORTS = (("YP", "in"), ("YN", "in"), ("EN_A", "in"), ("EN_B", "in"), ("IBIAS", "in"),
         ("OUTP", "out"), ("OUTN", "out"), ("VSS", "inout"))

CELLS = {
    "drv_pair": ("pair", PairParams(w=4.69, l=0.5, units=16)),
    "drv_tail": ("mirror", MirrorParams(kind="n", w=6.0, l=0.5, ref_units=1, ratio=86,
                                        switch_w=1.5, switch_l=0.15)),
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
    return Block("uwb_driver", PORTS, CELLS, instances)
