from ..params import DelayParams, GateParams

SWEEP = {
    "inv": {
        "inv_s": GateParams(wn=1.0, wp=2.8, fingers=1),
        "inv_m": GateParams(wn=1.0, wp=2.8, fingers=2),
        "inv_l": GateParams(wn=1.0, wp=2.8, fingers=4),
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
    },
}


def cells():
    return [(family, cell, params) for family, members in SWEEP.items()
            for cell, params in members.items()]
