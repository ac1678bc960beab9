import math
from dataclasses import dataclass, fields

GRID_UM = 0.005
W_MIN_UM = 0.42
L_MIN_UM = 0.15
L_MATCHED_MIN_UM = 0.5
RING_WIDTH_MIN_UM = 0.29
W_MAX_UM = 20.0
L_MAX_UM = 20.0
FINGERS_MAX = 64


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
    """Sizes of an inverter or gate stage; wn and wp are per finger."""

    wn: float
    wp: float
    l: float = L_MIN_UM
    fingers: int = 1

    def __post_init__(self):
        object.__setattr__(self, "wn", length("wn", self.wn, W_MIN_UM, W_MAX_UM))
        object.__setattr__(self, "wp", length("wp", self.wp, W_MIN_UM, W_MAX_UM))
        object.__setattr__(self, "l", length("l", self.l, L_MIN_UM, L_MAX_UM))
        count("fingers", self.fingers, 1, FINGERS_MAX)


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
