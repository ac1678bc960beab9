from typing import Callable, NamedTuple

from .. import params as params_module
from ..layout import LayoutError
from . import capcc, delay, inverter, mirror, nand2, nand3, pair, pnparr, resarr, ring


class Family(NamedTuple):
    params: type
    layout: Callable


FAMILIES = {
    "inv": Family(params_module.GateParams, inverter.layout),
    "nand2": Family(params_module.GateParams, nand2.layout),
    "nand3": Family(params_module.GateParams, nand3.layout),
    "dly": Family(params_module.DelayParams, delay.layout),
    "ring": Family(params_module.RingParams, ring.layout),
    "mirror": Family(params_module.MirrorParams, mirror.layout),
    "pair": Family(params_module.PairParams, pair.layout),
    "capcc": Family(params_module.CapArrayParams, capcc.layout),
    "resarr": Family(params_module.ResArrayParams, resarr.layout),
    "pnparr": Family(params_module.PnpArrayParams, pnparr.layout),
}


def layout(family, cell, params, build_dir="build"):
    """The drawn cell of one family, carrying the record that the layout rule script reads."""
    if family not in FAMILIES:
        raise LayoutError(f"unknown family {family!r}, expected one of {', '.join(sorted(FAMILIES))}")
    drawn = FAMILIES[family].layout(cell, params, build_dir)
    drawn.record = {"family": family, "params": params_module.as_dict(params)}
    return drawn
