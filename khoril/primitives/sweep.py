from ..params import (CapArrayParams, DelayParams, GateParams, MirrorParams, PairParams,
                      PnpArrayParams, ResArrayParams, RingParams)

SWEEP = {
    "inv": {
        "inv_s": GateParams(wn=1.0, wp=2.8, fingers=1),
        "inv_m": GateParams(wn=1.0, wp=2.8, fingers=2),
        "inv_l": GateParams(wn=1.0, wp=2.8, fingers=4),
        "inv_sg": GateParams(wn=1.0, wp=2.8, fingers=1, split=True),
    },
    "nand2": {
        "nand2_s": GateParams(wn=1.0, wp=1.7, fingers=1),
        "nand2_m": GateParams(wn=1.0, wp=1.7, fingers=2),
        "nand2_l": GateParams(wn=1.0, wp=1.7, fingers=4),
    },
    "nand3": {
        "nand3_s": GateParams(wn=2.0, wp=2.85, fingers=1),
        "nand3_m": GateParams(wn=2.0, wp=2.85, fingers=2),
        "nand3_l": GateParams(wn=2.0, wp=2.85, fingers=4),
    },
    "dly": {
        "dly_s": DelayParams(wn=1.0, wp=2.8, fingers=1),
        "dly_m": DelayParams(wn=1.0, wp=2.8, fingers=2),
        "dly_l": DelayParams(wn=1.0, wp=2.8, fingers=4),
        # narrow n row with both met2 levels, which once failed met2.2
        "dly_r": DelayParams(wn=0.77, wp=3.72, fingers=4, starve_l=0.5),
    },
    "ring": {
        "ring_s": RingParams(kind="p", width=2.0, height=2.0),
        "ring_m": RingParams(kind="n", width=4.0, height=3.0, ring_width=0.5),
        "ring_l": RingParams(kind="p", width=8.0, height=6.0, ring_width=1.0),
    },
    "mirror": {
        "mirror_s": MirrorParams(kind="n", w=1.0, l=0.5, ref_units=2, ratio=1),
        "mirror_m": MirrorParams(kind="p", w=2.0, l=0.5, ref_units=1, ratio=4),
        "mirror_l": MirrorParams(kind="n", w=2.0, l=1.0, ref_units=1, ratio=8),
        "mirror_sw": MirrorParams(kind="n", w=1.0, l=0.5, ref_units=2, ratio=2, switch_w=1.0, switch_l=0.15),
        # an odd count of output units, and two switch fingers whose stripes take three via1 cuts each,
        # at the least switch_w that holds them; then the same output without its reference
        "mirror_swf": MirrorParams(kind="n", w=2.0, l=0.5, ref_units=1, ratio=3, switch_w=2.06, switch_l=0.15,
                                   switch_fingers=2),
        "mirror_swo": MirrorParams(kind="n", w=2.0, l=0.5, ref_units=1, ratio=3, switch_w=2.06, switch_l=0.15,
                                   switch_fingers=2, reference=False),
    },
    "pair": {
        "pair_s": PairParams(w=1.0, l=0.5, units=4),
        "pair_m": PairParams(w=2.0, l=0.5, units=4),
        "pair_l": PairParams(w=2.0, l=0.5, units=8),
        "pair_p": PairParams(kind="p", w=2.0, l=1.0, units=4),
        # gates contacted at both ends, as the driver pair's wide fingers need
        "pair_ge": PairParams(w=4.0, l=0.5, units=4, gate_ends=2),
        # the shortest pair that draws its bottom gate columns beside the narrowed source runs
        "pair_gs": PairParams(w=4.0, l=0.4, units=4, gate_ends=2, short=True),
    },
    "capcc": {
        "capcc_s": CapArrayParams(unit_w=4.0, unit_l=4.0, units=2),
        "capcc_m": CapArrayParams(unit_w=4.0, unit_l=4.0, units=4),
        "capcc_l": CapArrayParams(unit_w=6.0, unit_l=6.0, units=8),
    },
    "resarr": {
        "resarr_s": ResArrayParams(l=2.0, units=2, connection="series"),
        "resarr_m": ResArrayParams(l=4.0, units=4, connection="series"),
        "resarr_l": ResArrayParams(l=1.0, units=8, connection="parallel"),
    },
    "pnparr": {
        "pnparr_s": PnpArrayParams(rows=1, columns=3),
        "pnparr_m": PnpArrayParams(rows=3, columns=3),
        "pnparr_l": PnpArrayParams(rows=3, columns=5),
    },
}


def cells():
    return [(family, cell, params) for family, members in SWEEP.items()
            for cell, params in members.items()]
