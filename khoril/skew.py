import math
import numbers


def _delay(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    value = float(value)
    if math.isnan(value) or math.isinf(value) or value <= 0:
        raise ValueError(f"{name} = {value!r}: a delay must be positive and finite")
    return value


def skew_pct(tplh, tphl):
    """abs(tpLH - tpHL) over the mean of the two, in percent."""
    rise = _delay("tplh", tplh)
    fall = _delay("tphl", tphl)
    return 100 * abs(rise - fall) / ((rise + fall) / 2)


def worst_skew(pairs: dict[str, tuple[float, float]]) -> tuple[str, float]:
    """The cell with the largest skew and its figure. On a tie the cell listed first is returned."""
    if not pairs:
        raise ValueError("no delays given")
    worst = None
    for cell, pair in pairs.items():
        try:
            tplh, tphl = pair
        except (TypeError, ValueError):
            raise ValueError(f"{cell}: expected a pair (tplh, tphl), got {pair!r}") from None
        try:
            figure = skew_pct(tplh, tphl)
        except ValueError as error:
            raise ValueError(f"{cell}: {error}") from None
        if worst is None or figure > worst[1]:
            worst = (cell, figure)
    return worst
