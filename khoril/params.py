import math
from dataclasses import dataclass, fields

GRID_UM = 0.005
W_MIN_UM = 0.42
L_MIN_UM = 0.15
L_MATCHED_MIN_UM = 0.5
L_PAIR_SHORT_MIN_UM = 0.4
RING_WIDTH_MIN_UM = 0.29
W_MAX_UM = 20.0
L_MAX_UM = 20.0
FINGERS_MAX = 64
MIRROR_OUT_UNITS_MAX = 128
# Magic's via1 cuts (the via1 row of CUTS in khoril/blocks/floor.py): cut and spacing in um
VIA1_CUT_UM, VIA1_SPACE_UM = 0.15, 0.17
# met1 and met2 past the end cuts of a via1 column 0.26 um wide, which has 0.055 um at its sides
# (the kit's via.5a and m2.5: 0.085 um on two adjacent edges); one cut gives the 0.32 um drain pad
VIA1_END_UM = 0.085
MET2_SPACE_UM = 0.14


class ParameterError(ValueError):
    pass


def _number(field, value, low, high):
    allowed = f"allowed range is {low:g} to {high:g} um"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{field} = {value!r}: expected a number in um, {allowed}")
    try:
        value = float(value)
    except OverflowError:
        raise ParameterError(f"{field} = {value!r}: {allowed}") from None
    if math.isnan(value) or math.isinf(value):
        raise ParameterError(f"{field} = {value!r}: expected a finite number in um, {allowed}")
    return value


def length(field, value, low, high):
    value = _number(field, value, low, high)
    if not low <= value <= high:
        raise ParameterError(f"{field} = {value:g} um: allowed range is {low:g} to {high:g} um")
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{field} = {value:g} um: not on the {GRID_UM * 1000:g} nm grid "
                             f"(allowed range {low:g} to {high:g} um)")
    return value


def flag(field, value):
    if not isinstance(value, bool):
        raise ParameterError(f"{field} = {value!r}: expected True or False")
    return value


def count(field, value, low, high, even=False):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{field} = {value!r}: expected an integer from {low} to {high}")
    if not low <= value <= high:
        raise ParameterError(f"{field} = {value}: allowed range is {low} to {high}")
    if even and value % 2:
        raise ParameterError(f"{field} = {value}: must be even (allowed range {low} to {high}, even)")
    return value


@dataclass(frozen=True)
class GateParams:
    """Sizes of an inverter or gate stage; wn and wp are per finger.

    split gives the inverter separate gates AP and AN; the gate stages refuse it.
    """

    wn: float
    wp: float
    l: float = L_MIN_UM
    fingers: int = 1
    split: bool = False

    def __post_init__(self):
        object.__setattr__(self, "wn", length("wn", self.wn, W_MIN_UM, W_MAX_UM))
        object.__setattr__(self, "wp", length("wp", self.wp, W_MIN_UM, W_MAX_UM))
        object.__setattr__(self, "l", length("l", self.l, L_MIN_UM, L_MAX_UM))
        count("fingers", self.fingers, 1, FINGERS_MAX)
        flag("split", self.split)


@dataclass(frozen=True)
class DelayParams:
    """Current-starved inverter; the starving devices take their own length."""

    wn: float
    wp: float
    l: float = L_MIN_UM
    fingers: int = 1
    starve_l: float = L_MATCHED_MIN_UM

    def __post_init__(self):
        object.__setattr__(self, "wn", length("wn", self.wn, W_MIN_UM, W_MAX_UM))
        object.__setattr__(self, "wp", length("wp", self.wp, W_MIN_UM, W_MAX_UM))
        object.__setattr__(self, "l", length("l", self.l, L_MIN_UM, L_MAX_UM))
        count("fingers", self.fingers, 1, FINGERS_MAX)
        object.__setattr__(self, "starve_l", length("starve_l", self.starve_l, L_MIN_UM, L_MAX_UM))


def as_dict(params):
    return {field.name: getattr(params, field.name) for field in fields(params)}


def kind(field, value):
    if value not in ("n", "p"):
        raise ParameterError(f"{field} = {value!r}: allowed values are 'n' and 'p'")
    return value


@dataclass(frozen=True)
class RingParams:
    """Tap ring around a clear inner area of width x height."""

    kind: str
    width: float
    height: float
    ring_width: float = RING_WIDTH_MIN_UM

    def __post_init__(self):
        kind("kind", self.kind)
        object.__setattr__(self, "width", length("width", self.width, 1.0, 200.0))
        object.__setattr__(self, "height", length("height", self.height, 1.0, 200.0))
        object.__setattr__(self, "ring_width", length("ring_width", self.ring_width, RING_WIDTH_MIN_UM, 5.0))


@dataclass(frozen=True)
class MirrorParams:
    """Current mirror; a unit is two fingers that share a drain stripe.

    The output units sit on both sides of the reference units, an odd one on
    the right. switch_w puts an enable switch in series with the output, of
    switch_fingers fingers of switch_w each; None leaves the output bare.
    switch_fingers None gives one switch finger per output finger. reference
    False draws the reference units as dummies, for an output that shares the
    reference of another cell; only a switched mirror takes it.
    """

    kind: str
    w: float
    l: float = L_MATCHED_MIN_UM
    ref_units: int = 1
    ratio: int = 1
    dummies: int = 1
    ring_width: float = RING_WIDTH_MIN_UM
    switch_w: float | None = None
    switch_l: float = L_MIN_UM
    switch_fingers: int | None = None
    reference: bool = True

    def __post_init__(self):
        kind("kind", self.kind)
        object.__setattr__(self, "w", length("w", self.w, 1.0, W_MAX_UM))
        object.__setattr__(self, "l", length("l", self.l, L_MATCHED_MIN_UM, L_MAX_UM))
        count("ref_units", self.ref_units, 1, 8)
        count("ratio", self.ratio, 1, MIRROR_OUT_UNITS_MAX)
        count("dummies", self.dummies, 1, 4)
        object.__setattr__(self, "ring_width", length("ring_width", self.ring_width, RING_WIDTH_MIN_UM, 5.0))
        if self.out_units > MIRROR_OUT_UNITS_MAX:
            raise ParameterError(f"ref_units x ratio = {self.out_units}: at most "
                                 f"{MIRROR_OUT_UNITS_MAX} output units")
        if self.switch_w is not None:
            object.__setattr__(self, "switch_w", length("switch_w", self.switch_w, 1.0, W_MAX_UM))
        # the switch is not matched, so it may take the kit's shortest gate
        object.__setattr__(self, "switch_l", length("switch_l", self.switch_l, L_MIN_UM, L_MAX_UM))
        if self.switched and self.kind != "n":
            raise ParameterError(f"switch_w = {self.switch_w:g} um: only a kind 'n' mirror "
                                 "takes an enable switch")
        if not self.switched:
            if self.switch_fingers is not None:
                raise ParameterError(f"switch_fingers = {self.switch_fingers!r}: only a switched mirror "
                                     "(switch_w set) takes switch fingers")
        else:
            fingers = 2 * self.out_units if self.switch_fingers is None else self.switch_fingers
            object.__setattr__(self, "switch_fingers",
                               count("switch_fingers", fingers, 2, 2 * self.out_units, even=True))
            needed = 2 * self.switch_pad + MET2_SPACE_UM
            if self.switch_w < needed - 1e-9:
                raise ParameterError(
                    f"switch_w = {self.switch_w:g} um: {self.switch_fingers} switch fingers carry "
                    f"{2 * self.out_units} output fingers, so each source and drain stripe of the switch "
                    f"takes {self.switch_cuts} via1 cuts in a column {self.switch_pad:g} um tall, and "
                    f"the two columns need switch_w of at least {needed:g} um")
        flag("reference", self.reference)
        if not self.reference and not self.switched:
            raise ParameterError("reference = False: only a switched mirror is drawn without its reference "
                                 "(mirror_nsw_noref is the one schematic without XR)")

    @property
    def out_units(self):
        return self.ref_units * self.ratio

    @property
    def switched(self):
        return self.switch_w is not None

    @property
    def switch_cuts(self):
        """via1 cuts on each source and drain stripe of the switch, None without a switch.

        One cut for every two output fingers that an inner stripe carries, as
        the mirror row's own drain pads have, so that no switch cut carries
        more current than a drain cut of the mirror row.
        """
        if not self.switched:
            return None
        # an inner stripe carries two switch fingers, so 2 x (2 x out_units / switch_fingers) output fingers
        return (2 * self.out_units + self.switch_fingers - 1) // self.switch_fingers

    @property
    def switch_pad(self):
        """Height in um of the via1 column on each switch stripe, None without a switch."""
        if not self.switched:
            return None
        cuts = self.switch_cuts
        return round(cuts * VIA1_CUT_UM + (cuts - 1) * VIA1_SPACE_UM + 2 * VIA1_END_UM, 3)


@dataclass(frozen=True)
class PairParams:
    """Differential pair in ABBA order; units per device, two fingers each.

    kind "p" draws PFETs in an n-well with the bulk and ring on VDD.
    gate_ends 2 contacts every real gate at the bottom of the row as well as
    at the top, for wide fingers whose gate resistance matters. short lets l
    go down to L_PAIR_SHORT_MIN_UM, for a pair whose gate load and gain matter
    more than its offset, which grows as 1 / sqrt(w l).
    """

    w: float
    l: float = L_MATCHED_MIN_UM
    units: int = 2
    dummies: int = 1
    ring_width: float = RING_WIDTH_MIN_UM
    kind: str = "n"
    gate_ends: int = 1
    short: bool = False

    def __post_init__(self):
        kind("kind", self.kind)
        if not isinstance(self.short, bool):
            raise ParameterError(f"short = {self.short!r}: allowed values are False and True")
        shortest = L_PAIR_SHORT_MIN_UM if self.short else L_MATCHED_MIN_UM
        object.__setattr__(self, "w", length("w", self.w, 1.0, W_MAX_UM))
        object.__setattr__(self, "l", length("l", self.l, shortest, L_MAX_UM))
        count("units", self.units, 2, 32, even=True)
        count("dummies", self.dummies, 1, 4)
        object.__setattr__(self, "ring_width", length("ring_width", self.ring_width, RING_WIDTH_MIN_UM, 5.0))
        ends = self.gate_ends
        if isinstance(ends, bool) or not isinstance(ends, int) or ends not in (1, 2):
            raise ParameterError(f"gate_ends = {ends!r}: allowed values are 1 (gates contacted at "
                                 "the top of the row) and 2 (at the top and the bottom)")


@dataclass(frozen=True)
class CapArrayParams:
    """Common-centroid MiM array of two devices A and B, ringed by dummy units."""

    unit_w: float
    unit_l: float
    units: int = 2
    dummy_rings: int = 1

    def __post_init__(self):
        object.__setattr__(self, "unit_w", length("unit_w", self.unit_w, 2.0, 30.0))
        # two met5 lines must fit over each row of units
        object.__setattr__(self, "unit_l", length("unit_l", self.unit_l, 4.0, 30.0))
        count("units", self.units, 2, 32, even=True)
        count("dummy_rings", self.dummy_rings, 1, 2)


@dataclass(frozen=True)
class ResArrayParams:
    """Two interdigitated groups A and B of unit high-resistance poly resistors."""

    l: float
    units: int = 2
    connection: str = "series"
    dummies: int = 1
    ring_width: float = RING_WIDTH_MIN_UM

    def __post_init__(self):
        # magic's generator draws the resistor length on a 10 nm step, and 0.5 um breaks P+poly.1a
        object.__setattr__(self, "l", length("l", self.l, 0.51, 50.0))
        if abs(self.l * 100 - round(self.l * 100)) > 1e-6:
            raise ParameterError(f"l = {self.l:g} um: not on the 10 nm step of the resistor generator "
                                 "(allowed range 0.51 to 50 um)")
        count("units", self.units, 2, 32, even=True)
        if self.connection not in ("series", "parallel"):
            raise ParameterError(f"connection = {self.connection!r}: allowed values are "
                                 "'series' and 'parallel'")
        count("dummies", self.dummies, 1, 4)
        object.__setattr__(self, "ring_width", length("ring_width", self.ring_width, RING_WIDTH_MIN_UM, 5.0))


@dataclass(frozen=True)
class PnpArrayParams:
    """Array of rows x columns unit PNPs; the centre unit is unit 1, the rest the N group."""

    rows: int = 3
    columns: int = 3
    ring_width: float = RING_WIDTH_MIN_UM

    def __post_init__(self):
        count("rows", self.rows, 1, 7)
        count("columns", self.columns, 1, 7)
        for field_name in ("rows", "columns"):
            if getattr(self, field_name) % 2 == 0:
                raise ParameterError(f"{field_name} = {getattr(self, field_name)}: must be odd so that "
                                     "unit 1 sits at the centre (allowed range 1 to 7, odd)")
        if self.rows * self.columns < 3:
            raise ParameterError(f"rows x columns = {self.rows * self.columns}: at least 3 units")
        object.__setattr__(self, "ring_width", length("ring_width", self.ring_width, RING_WIDTH_MIN_UM, 5.0))

    @property
    def group(self):
        return self.rows * self.columns - 1
