from ..layout import Cell

PORTS = ("B",)
CONTACT_SETBACK = 0.20
NWELL_ENCLOSURE = 0.20


def draw(cell, inner, ring_width, kind, net=None):
    """Tap ring around the inner box, with li and met1 strapped over its whole width.

    The contacts stop short of the corners, so the tap overhangs every
    contact strip along its length. Returns the outer box.
    """
    x0, y0, x1, y1 = inner
    outer = (x0 - ring_width, y0 - ring_width, x1 + ring_width, y1 + ring_width)
    tap, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    strips = [
        (x0 + CONTACT_SETBACK, outer[1], x1 - CONTACT_SETBACK, y0),
        (x0 + CONTACT_SETBACK, y1, x1 - CONTACT_SETBACK, outer[3]),
        (outer[0], y0 + CONTACT_SETBACK, x0, y1 - CONTACT_SETBACK),
        (x1, y0 + CONTACT_SETBACK, outer[2], y1 - CONTACT_SETBACK),
    ]
    if kind == "n":
        cell.paint("nwell", outer[0] - NWELL_ENCLOSURE, outer[1] - NWELL_ENCLOSURE,
                   outer[2] + NWELL_ENCLOSURE, outer[3] + NWELL_ENCLOSURE)
    for side in sides:
        cell.paint(tap, *side)
        cell.paint("li", *side)
    for strip in strips:
        cell.paint(contact, *strip)
        cell.paint("viali", *strip)
    for index, side in enumerate(sides):
        if net is not None and index == 0:
            cell.port(net, "metal1", *side, use="ground" if kind == "p" else "power")
        else:
            cell.paint("metal1", *side)
    return outer


def layout(name, params, build_dir="build"):
    cell = Cell(name, build_dir, order=PORTS)
    inner = (params.ring_width, params.ring_width,
             params.ring_width + params.width, params.ring_width + params.height)
    draw(cell, inner, params.ring_width, params.kind, net="B")
    return cell
