import dataclasses
import math

import pytest

from khoril.blocks import floor
from khoril.params import (
    FINGERS_MAX,
    L_MAX_UM,
    VIA1_CUT_UM,
    VIA1_END_UM,
    VIA1_SPACE_UM,
    W_MAX_UM,
    CapArrayParams,
    DelayParams,
    GateParams,
    MirrorParams,
    PairParams,
    ParameterError,
    PnpArrayParams,
    ResArrayParams,
    RingParams,
    as_dict,
)
from khoril.primitives import matched

# kit minimums are stated here, not imported, so a changed constant fails
KIT_W_MIN_UM = 0.42
KIT_L_MIN_UM = 0.15
GRID_UM = 0.005

RANGES = {
    "wn": (KIT_W_MIN_UM, W_MAX_UM),
    "wp": (KIT_W_MIN_UM, W_MAX_UM),
    "l": (KIT_L_MIN_UM, L_MAX_UM),
    "starve_l": (KIT_L_MIN_UM, L_MAX_UM),
    "fingers": (1, FINGERS_MAX),
}

GOOD = {"wn": 1.0, "wp": 2.0, "l": 0.5, "fingers": 2, "starve_l": 1.0, "split": False}

LENGTHS = [
    (GateParams, "wn"),
    (GateParams, "wp"),
    (GateParams, "l"),
    (DelayParams, "wn"),
    (DelayParams, "wp"),
    (DelayParams, "l"),
    (DelayParams, "starve_l"),
]

COUNTS = [(GateParams, "fingers"), (DelayParams, "fingers")]


def case_id(value):
    if isinstance(value, type):
        return value.__name__
    return None


def build(cls, **changes):
    arguments = {field.name: GOOD[field.name] for field in dataclasses.fields(cls)}
    arguments.update(changes)
    return cls(**arguments)


def assert_rejected(cls, field, value, value_text):
    with pytest.raises(ParameterError) as caught:
        build(cls, **{field: value})
    message = str(caught.value)
    low, high = RANGES[field]

    assert message.startswith(f"{field} = "), message
    assert value_text in message, message
    assert f"{low:g} to {high:g}" in message, message


# limits, one grid step outside

@pytest.mark.parametrize("cls, field", LENGTHS, ids=case_id)
def test_length_below_minimum(cls, field):
    low, _ = RANGES[field]
    value = round(low - GRID_UM, 3)
    assert_rejected(cls, field, value, f"{value:g}")


@pytest.mark.parametrize("cls, field", LENGTHS, ids=case_id)
def test_length_above_maximum(cls, field):
    _, high = RANGES[field]
    value = round(high + GRID_UM, 3)
    assert_rejected(cls, field, value, f"{value:g}")


def test_named_values_below_minimum():
    assert_rejected(GateParams, "wn", 0.415, "0.415")
    assert_rejected(GateParams, "l", 0.145, "0.145")
    assert_rejected(DelayParams, "starve_l", 0.145, "0.145")


@pytest.mark.parametrize("cls, field", LENGTHS, ids=case_id)
def test_negative_length(cls, field):
    assert_rejected(cls, field, -1.0, "-1")


@pytest.mark.parametrize("cls, field", COUNTS, ids=case_id)
@pytest.mark.parametrize("value", [0, -1, FINGERS_MAX + 1])
def test_fingers_outside_range(cls, field, value):
    assert_rejected(cls, field, value, str(value))


# limits, exactly on the edge

@pytest.mark.parametrize("cls, field", LENGTHS, ids=case_id)
@pytest.mark.parametrize("edge", [0, 1], ids=["minimum", "maximum"])
def test_length_at_limit(cls, field, edge):
    value = RANGES[field][edge]
    params = build(cls, **{field: value})
    assert getattr(params, field) == value


@pytest.mark.parametrize("cls, field", COUNTS, ids=case_id)
@pytest.mark.parametrize("value", [1, FINGERS_MAX])
def test_fingers_at_limit(cls, field, value):
    assert getattr(build(cls, **{field: value}), field) == value


def test_integer_length_accepted():
    assert build(GateParams, wn=1).wn == 1


# grid

@pytest.mark.parametrize("cls, field", LENGTHS, ids=case_id)
def test_off_grid_length(cls, field):
    assert_rejected(cls, field, 1.002, "1.002")


def test_off_grid_message_names_grid():
    with pytest.raises(ParameterError, match="grid"):
        build(GateParams, wn=1.002)


# wrong types and unreadable values

@pytest.mark.parametrize("cls, field", LENGTHS, ids=case_id)
@pytest.mark.parametrize(
    "value, value_text",
    [
        ("1.0", "'1.0'"),
        ("1.0um", "1.0um"),
        (True, "True"),
        (None, "None"),
        (math.nan, "nan"),
        (math.inf, "inf"),
        (-math.inf, "-inf"),
    ],
    ids=["string", "garbled", "bool", "none", "nan", "inf", "minus-inf"],
)
def test_length_wrong_value(cls, field, value, value_text):
    assert_rejected(cls, field, value, value_text)


@pytest.mark.parametrize("cls, field", COUNTS, ids=case_id)
@pytest.mark.parametrize(
    "value, value_text",
    [
        ("2", "'2'"),
        (True, "True"),
        (2.0, "2.0"),
        (1.5, "1.5"),
        (None, "None"),
        (math.nan, "nan"),
    ],
    ids=["string", "bool", "float", "fraction", "none", "nan"],
)
def test_fingers_wrong_type(cls, field, value, value_text):
    assert_rejected(cls, field, value, value_text)


@pytest.mark.parametrize("cls, field", LENGTHS, ids=case_id)
def test_length_huge_integer(cls, field):
    # an int too large for a float must still give a ParameterError
    value = 10**400
    with pytest.raises(ParameterError) as caught:
        build(cls, **{field: value})
    assert str(caught.value).startswith(f"{field} = ")


# frozen

@pytest.mark.parametrize("cls", [GateParams, DelayParams], ids=case_id)
def test_frozen(cls):
    params = build(cls)
    with pytest.raises(dataclasses.FrozenInstanceError):
        params.wn = 3.0
    with pytest.raises(dataclasses.FrozenInstanceError):
        params.fingers = 4
    assert params.wn == GOOD["wn"]


# no output on a rejected value

@pytest.mark.parametrize(
    "cls, changes",
    [
        (GateParams, {"wn": 0.415}),
        (GateParams, {"fingers": 0}),
        (GateParams, {"l": "1.0um"}),
        (DelayParams, {"starve_l": 0.145}),
        (DelayParams, {"wp": math.nan}),
    ],
    ids=["wn", "fingers", "l", "starve_l", "wp"],
)
def test_rejected_value_writes_nothing(tmp_path, monkeypatch, cls, changes):
    build_folder = tmp_path / "build"
    build_folder.mkdir()
    monkeypatch.chdir(tmp_path)

    with pytest.raises(ParameterError):
        build(cls, **changes)

    assert [path.name for path in tmp_path.iterdir()] == ["build"]
    assert list(build_folder.iterdir()) == []


# the matched, passive and bipolar families

SIZES = {
    RingParams: dict(kind="p", width=2.0, height=2.0, ring_width=0.29),
    MirrorParams: dict(kind="n", w=1.0, l=0.5, ref_units=1, ratio=2, dummies=1, ring_width=0.29),
    PairParams: dict(w=1.0, l=0.5, units=2, dummies=1, ring_width=0.29, kind="n"),
    CapArrayParams: dict(unit_w=4.0, unit_l=4.0, units=2, dummy_rings=1),
    ResArrayParams: dict(l=0.51, units=2, connection="series", dummies=1, ring_width=0.29),
    PnpArrayParams: dict(rows=1, columns=3, ring_width=0.29),
}

PAST_LIMIT = [
    (RingParams, "kind", "x", "'n' and 'p'"),
    (RingParams, "width", 0.995, "1 to 200"),
    (RingParams, "ring_width", 0.285, "0.29 to 5"),
    (MirrorParams, "w", 0.995, "1 to 20"),
    (MirrorParams, "l", 0.495, "0.5 to 20"),
    (MirrorParams, "ratio", 129, "1 to 128"),
    (MirrorParams, "ratio", 0, "1 to 128"),
    (MirrorParams, "dummies", 0, "1 to 4"),
    (MirrorParams, "switch_w", 0.995, "1 to 20"),
    (MirrorParams, "switch_w", 20.005, "1 to 20"),
    (MirrorParams, "switch_w", 1.002, "5 nm grid"),
    (MirrorParams, "switch_w", "1.0um", "expected a number"),
    (MirrorParams, "switch_w", True, "expected a number"),
    (MirrorParams, "switch_l", 0.145, "0.15 to 20"),
    (MirrorParams, "switch_l", 20.005, "0.15 to 20"),
    (MirrorParams, "switch_l", 0.152, "5 nm grid"),
    (MirrorParams, "switch_l", None, "expected a number"),
    (MirrorParams, "switch_fingers", 2, "only a switched mirror"),
    (MirrorParams, "reference", False, "only a switched mirror"),
    (MirrorParams, "reference", "False", "expected True or False"),
    (PairParams, "units", 3, "even"),
    (PairParams, "units", 34, "2 to 32"),
    (PairParams, "l", 0.495, "0.5 to 20"),
    (PairParams, "kind", "x", "'n' and 'p'"),
    (PairParams, "kind", "P", "'n' and 'p'"),
    (PairParams, "kind", "pfet", "'n' and 'p'"),
    (PairParams, "kind", None, "'n' and 'p'"),
    (PairParams, "gate_ends", 0, "allowed values are 1 (gates contacted at the top of the row) and 2"),
    (PairParams, "gate_ends", 3, "allowed values are 1 (gates contacted at the top of the row) and 2"),
    (PairParams, "gate_ends", 2.0, "gate_ends = 2.0: allowed values are 1"),
    (PairParams, "gate_ends", "2", "gate_ends = '2': allowed values are 1"),
    (PairParams, "gate_ends", True, "gate_ends = True: allowed values are 1"),
    (PairParams, "gate_ends", None, "gate_ends = None: allowed values are 1"),
    (PairParams, "short", 1, "short = 1: allowed values are False and True"),
    (PairParams, "short", "yes", "short = 'yes': allowed values are False and True"),
    (CapArrayParams, "unit_l", 3.995, "4 to 30"),
    (CapArrayParams, "unit_w", 30.005, "2 to 30"),
    (CapArrayParams, "units", 3, "even"),
    (CapArrayParams, "dummy_rings", 3, "1 to 2"),
    (ResArrayParams, "l", 0.505, "0.51 to 50"),
    (ResArrayParams, "l", 0.515, "10 nm step"),
    (ResArrayParams, "units", 5, "even"),
    (ResArrayParams, "connection", "chain", "'series' and 'parallel'"),
    (PnpArrayParams, "rows", 2, "odd"),
    (PnpArrayParams, "columns", 9, "1 to 7"),
    (PnpArrayParams, "columns", 1, "at least 3"),
]


@pytest.mark.parametrize("family", list(SIZES), ids=lambda family: family.__name__)
def test_family_accepts_its_limits(family):
    family(**SIZES[family])


@pytest.mark.parametrize("family, field, value, allowed", PAST_LIMIT,
                         ids=[f"{family.__name__}-{field}-{value}" for family, field, value, _ in PAST_LIMIT])
def test_family_refuses_a_value_just_past_its_limit(family, field, value, allowed):
    sizes = dict(SIZES[family], **{field: value})
    if family is PnpArrayParams and field == "columns" and value == 1:
        sizes["rows"] = 1
    with pytest.raises(ParameterError) as error:
        family(**sizes)
    assert allowed in str(error.value)


@pytest.mark.parametrize("family", list(SIZES), ids=lambda family: family.__name__)
def test_family_refuses_a_garbled_size(family):
    field = next(name for name, value in SIZES[family].items() if isinstance(value, float))
    with pytest.raises(ParameterError, match=field):
        family(**dict(SIZES[family], **{field: "1.0um"}))


# typed parameters of the pulse generator

@pytest.mark.parametrize("value", ["True", 1, 0, None], ids=["string", "one", "zero", "none"])
def test_split_takes_only_a_bool(value):
    with pytest.raises(ParameterError, match="split = .*expected True or False"):
        GateParams(wn=1.0, wp=2.8, split=value)


def test_split_defaults_to_one_gate():
    assert GateParams(wn=1.0, wp=2.8).split is False
    assert GateParams(wn=1.0, wp=2.8, split=True).split is True


@pytest.mark.parametrize("ref_units, ratio", [(1, 128), (2, 64), (8, 16)])
def test_mirror_takes_up_to_128_output_units(ref_units, ratio):
    assert MirrorParams("n", 1.0, ref_units=ref_units, ratio=ratio).out_units == ref_units * ratio


@pytest.mark.parametrize("ref_units, ratio", [(2, 65), (8, 17), (3, 44)])
def test_mirror_refuses_more_than_128_output_units(ref_units, ratio):
    with pytest.raises(ParameterError, match=f"ref_units x ratio = {ref_units * ratio}: at most 128"):
        MirrorParams("n", 1.0, ref_units=ref_units, ratio=ratio)


@pytest.mark.parametrize("field, value", [("switch_w", 1.0), ("switch_w", 20.0), ("switch_l", 0.15),
                                          ("switch_l", 20.0)])
def test_switch_at_its_limits(field, value):
    params = MirrorParams(**dict(SIZES[MirrorParams], **{"switch_w": 2.0, field: value}))
    assert getattr(params, field) == value
    assert params.switched


def test_mirror_without_a_switch():
    params = MirrorParams(**SIZES[MirrorParams])
    assert params.switch_w is None and not params.switched


def test_switch_on_a_p_mirror_is_refused():
    with pytest.raises(ParameterError, match="switch_w = 1 um: only a kind 'n' mirror takes an enable switch"):
        MirrorParams(**dict(SIZES[MirrorParams], kind="p", switch_w=1.0))


def test_pair_kind_defaults_to_n():
    assert PairParams(w=2.0).kind == "n"
    assert PairParams(w=2.0, kind="p").kind == "p"


@pytest.mark.parametrize("kind", ["p", "n"])
def test_pair_of_either_kind_takes_the_same_limits(kind):
    for field, value, allowed in [("w", 0.995, "1 to 20"), ("units", 34, "2 to 32"), ("units", 3, "even"),
                                  ("dummies", 5, "1 to 4"), ("ring_width", 0.285, "0.29 to 5")]:
        with pytest.raises(ParameterError, match=allowed):
            PairParams(**dict(SIZES[PairParams], kind=kind, **{field: value}))
    assert PairParams(**dict(SIZES[PairParams], kind=kind, w=20.0, units=32, dummies=4)).kind == kind


def test_pair_gates_are_contacted_at_one_end_by_default():
    assert PairParams(w=2.0).gate_ends == 1
    assert PairParams(**dict(SIZES[PairParams], gate_ends=1)).gate_ends == 1
    assert PairParams(**dict(SIZES[PairParams], gate_ends=2)).gate_ends == 2


def test_a_short_pair_goes_down_to_its_own_least_length():
    assert PairParams(**dict(SIZES[PairParams], short=True, l=0.4)).l == 0.4
    assert PairParams(**dict(SIZES[PairParams], short=True, l=0.5)).short is True
    with pytest.raises(ParameterError, match="0.4 to 20"):
        PairParams(**dict(SIZES[PairParams], short=True, l=0.395))
    with pytest.raises(ParameterError, match="0.5 to 20"):
        PairParams(**dict(SIZES[PairParams], l=0.4))
    assert PairParams(w=2.0).short is False


# switch fingers, an odd count of output units, and an output without its reference

# three output units of two fingers on two switch fingers: three via1 cuts a stripe, a 0.96 um column
FEW = dict(kind="n", w=2.0, l=0.5, ref_units=1, ratio=3, switch_w=2.06, switch_l=0.15, switch_fingers=2)


@pytest.mark.parametrize("ref_units, ratio", [(1, 1), (1, 3), (3, 5), (1, 127)])
def test_mirror_takes_an_odd_count_of_output_units(ref_units, ratio):
    assert MirrorParams("n", 1.0, ref_units=ref_units, ratio=ratio).out_units == ref_units * ratio


@pytest.mark.parametrize("ratio, allowed", [(0, "1 to 128"), (-1, "1 to 128"), (129, "1 to 128"),
                                            (3.0, "expected an integer"), ("3", "expected an integer")])
def test_mirror_still_refuses_an_output_count_out_of_range(ratio, allowed):
    with pytest.raises(ParameterError, match=f"ratio = .*{allowed}"):
        MirrorParams("n", 1.0, ratio=ratio)


@pytest.mark.parametrize("value", [2, 4, 6])
def test_switch_fingers_at_and_inside_their_limits(value):
    params = MirrorParams(**dict(FEW, switch_w=20.0, switch_fingers=value))
    assert params.switch_fingers == value


@pytest.mark.parametrize("value, allowed", [
    (0, "switch_fingers = 0: allowed range is 2 to 6"),
    (1, "switch_fingers = 1: allowed range is 2 to 6"),
    (3, "switch_fingers = 3: must be even (allowed range 2 to 6, even)"),
    (7, "switch_fingers = 7: allowed range is 2 to 6"),
    (8, "switch_fingers = 8: allowed range is 2 to 6"),
    (-2, "switch_fingers = -2: allowed range is 2 to 6"),
    (4.0, "switch_fingers = 4.0: expected an integer from 2 to 6"),
    ("4", "switch_fingers = '4': expected an integer from 2 to 6"),
    (True, "switch_fingers = True: expected an integer from 2 to 6"),
    (math.nan, "switch_fingers = nan: expected an integer from 2 to 6"),
], ids=["zero", "one", "odd", "past-twice-the-units", "next-even", "negative", "float", "string", "bool", "nan"])
def test_switch_fingers_just_past_their_limits(value, allowed):
    with pytest.raises(ParameterError) as error:
        MirrorParams(**dict(FEW, switch_w=20.0, switch_fingers=value))
    assert str(error.value) == allowed


def test_switch_fingers_default_to_one_per_output_finger():
    params = MirrorParams(**dict(FEW, switch_fingers=None, switch_w=1.0))
    assert params.switch_fingers == 2 * params.out_units == 6
    assert params.switch_cuts == 1 and params.switch_pad == matched.PAD_HEIGHT
    # the record carries the integer, and reads back to the same sizes
    again = MirrorParams(**as_dict(params))
    assert again == params and as_dict(again)["switch_fingers"] == 6


@pytest.mark.parametrize("value", [2, 0, "2"])
def test_unswitched_mirror_refuses_switch_fingers(value):
    with pytest.raises(ParameterError, match=f"switch_fingers = {value!r}: only a switched mirror"):
        MirrorParams("n", 2.0, ratio=3, switch_fingers=value)
    assert MirrorParams("n", 2.0, ratio=3).switch_fingers is None


@pytest.mark.parametrize("out_units, fingers, cuts, column", [
    (3, 6, 1, 0.32), (3, 4, 2, 0.64), (3, 2, 3, 0.96), (43, 12, 8, 2.56), (43, 14, 7, 2.24), (86, 172, 1, 0.32)])
def test_switch_stripes_take_one_cut_per_two_output_fingers(out_units, fingers, cuts, column):
    params = MirrorParams("n", 2.0, ratio=out_units, switch_w=20.0, switch_fingers=fingers)
    assert params.switch_cuts == cuts
    assert params.switch_pad == pytest.approx(column)
    # an inner stripe carries two switch fingers, and no cut more than two output fingers
    assert 2 * (2 * out_units / fingers) / cuts <= 2


def test_switch_fingers_too_few_for_the_widest_switch_are_refused():
    # 128 output units on two switch fingers would need 128 cuts a stripe
    with pytest.raises(ParameterError, match="takes 128 via1 cuts in a column 40.96 um tall"):
        MirrorParams("n", 2.0, ratio=128, switch_w=20.0, switch_fingers=2)


def test_switch_via_column_holds_its_cuts():
    # Magic's cut rule, as khoril/blocks/floor.py gives it, puts exactly switch_cuts cuts in the column
    assert (VIA1_CUT_UM, VIA1_SPACE_UM) == floor.CUTS["via1"][:2]
    for fingers, cuts in ((6, 1), (4, 2), (2, 3)):
        params = MirrorParams(**dict(FEW, switch_w=20.0, switch_fingers=fingers))
        assert params.switch_cuts == cuts
        box = (0.0, 0.0, 2 * matched.PAD_HALF_WIDTH, params.switch_pad)
        assert floor.cuts("via1", box) == cuts
        # each end cut keeps the kit's 0.085 um of met1 and met2 past it
        assert params.switch_pad == pytest.approx(cuts * VIA1_CUT_UM + (cuts - 1) * VIA1_SPACE_UM + 2 * VIA1_END_UM)
    one = MirrorParams(**dict(FEW, switch_w=20.0, switch_fingers=6))
    assert one.switch_pad == matched.PAD_HEIGHT


@pytest.mark.parametrize("switch_w, passes", [(2.055, False), (2.06, True)])
def test_switch_w_must_hold_two_via_columns(switch_w, passes):
    sizes = dict(FEW, switch_w=switch_w)
    if passes:
        assert MirrorParams(**sizes).switch_w == switch_w
        return
    with pytest.raises(ParameterError) as error:
        MirrorParams(**sizes)
    assert str(error.value) == ("switch_w = 2.055 um: 2 switch fingers carry 6 output fingers, so each source "
                                "and drain stripe of the switch takes 3 via1 cuts in a column 0.96 um tall, "
                                "and the two columns need switch_w of at least 2.06 um")


def test_mirror_takes_its_reference_by_default():
    assert MirrorParams(**FEW).reference is True
    assert MirrorParams(**dict(FEW, reference=False)).reference is False


@pytest.mark.parametrize("value", ["False", 0, 1, None], ids=["string", "zero", "one", "none"])
def test_reference_takes_only_a_bool(value):
    with pytest.raises(ParameterError, match=f"reference = {value!r}: expected True or False"):
        MirrorParams(**dict(FEW, reference=value))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_unswitched_mirror_without_its_reference_is_refused(kind):
    with pytest.raises(ParameterError) as error:
        MirrorParams(kind, 2.0, ratio=3, reference=False)
    assert str(error.value) == ("reference = False: only a switched mirror is drawn without its reference "
                                "(mirror_nsw_noref is the one schematic without XR)")
