from . import uwb_bias, uwb_ctrl, uwb_driver, uwb_front
from .sheet import Part, Top

PORTS = (("CLK", "in"), ("DATA", "in"), ("MODE", "in"), ("OUTP", "out"), ("OUTN", "out"),
         ("VDD", "inout"), ("VSS", "inout"))


def _part(name, block, **renamed):
    return Part(name, block, {port: renamed.get(port, port) for port, _ in block.ports})


def top():
    # nets keep the names of the block ports that they join
    parts = (
        _part("xctrl", uwb_ctrl.block()),
        _part("xfront", uwb_front.block()),
        _part("xdriver", uwb_driver.block()),
        _part("xbias", uwb_bias.block()),
    )
    return Top("uwb_tx", PORTS, parts)
