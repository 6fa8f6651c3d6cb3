from decimal import Decimal
from pathlib import Path

import pytest

from layout.fold import JUNCTION, fold, logical_lines, number, parse_mos

CASES = Path(__file__).parent / "cases"
LUMP = (CASES / "fold_lump.spice").read_text()


def devices(text):
    header, folded, rest, fingers, instances, shared = fold(text)
    return folded, rest, fingers, instances


def junction_totals(lines):
    """Area in um2 and perimeter in um on each model and net, counting m."""
    totals = {}
    for line in lines:
        parsed = parse_mos(line)
        if parsed is None:
            continue
        name, (d, g, s, b), model, params = parsed
        multiplier = Decimal(params.get("m", "1"))
        for side, net in (("d", d), ("s", s)):
            area_key, perimeter_key = JUNCTION[side]
            area, perimeter = totals.get((model, net), (Decimal(0), Decimal(0)))
            totals[(model, net)] = (area + multiplier * number(name, area_key, params[area_key]).scaleb(12),
                                    perimeter + multiplier * number(name, perimeter_key, params[perimeter_key]).scaleb(6))
    return totals


# FOLDING
def test_swapped_fingers_fold_into_one_instance():
    folded, rest, fingers, instances = devices((CASES / "fold_fingers.spice").read_text())
    assert fingers == 4 and instances == 3
    pair = [line for line in folded if line.endswith("m=2")]
    assert len(pair) == 1
    assert pair[0].startswith("X0 tp tn vss vss sg13_lv_nmos ")


def test_other_junction_areas_stay_apart():
    folded, _, _, _ = devices((CASES / "fold_fingers.spice").read_text())
    assert sum("ad=2.72p" in line or "as=2.72p" in line for line in folded) == 1


def test_other_elements_are_kept():
    _, rest, _, _ = devices((CASES / "fold_fingers.spice").read_text())
    assert "X4 tp vss cap_cmim l=10u w=10u" in rest
    assert "Cw0 tp tn 2.5e-15" in rest
    assert rest[-1] == ".ends half"


def test_unparsed_parameter_stops():
    text = (CASES / "fold_fingers.spice").read_text().replace("rfmode=1", "rfmode", 1)
    with pytest.raises(SystemExit):
        fold(text)


# SHARED DIFFUSION
def test_lump_is_shared_equally():
    folded, _, fingers, instances = devices(LUMP)
    assert fingers == 5 and instances == 3
    assert "X0 vss g vss vtune sg13_lv_pmos ad=1.52p as=2.5p l=1u pd=8.38u pre_layout=0 ps=10u rfmode=1 w=8u m=3" in folded
    assert "X3 vss g vss vtune sg13_lv_pmos ad=2.72p as=2.5p l=1u pd=16.68u pre_layout=0 ps=10u rfmode=1 w=8u" in folded


def test_scale_letters_as_magic_writes_them():
    folded, _, _, _ = devices(LUMP.replace("as=10p ps=40u", "as=0.01n ps=0.04m"))
    assert sum("as=2.5p" in line and "ps=10u" in line for line in folded) == 2


def test_totals_are_kept_exactly():
    text = LUMP.replace("as=10p ps=40u", "as=0.12979n ps=1.2617m")
    header, folded, rest, _, _, shared = fold(text)
    assert junction_totals(folded) == junction_totals(logical_lines(text))
    assert shared == ["vss (sg13_lv_pmos): 129.79 um2 and 1261.7 um of X0 shared over 4 terminals"]


def test_no_terminal_is_left_at_zero():
    folded, _, _, _ = devices(LUMP)
    for line in folded:
        assert " as=0 " not in line and " ad=0 " not in line


def test_nets_without_zeros_are_untouched():
    folded, _, _, _ = devices(LUMP)
    assert "X4 g vss vss vss sg13_lv_nmos ad=0.17p as=0.17p l=0.13u pd=1.68u pre_layout=0 ps=1.68u w=0.5u" in folded


# GARBLED INPUT
@pytest.mark.parametrize("old, new", [
    ("as=10p ps=40u", "as=1.5q ps=40u"),           # unknown scale letter
    ("as=10p ps=40u", "as=ten ps=40u"),            # not a number
    ("as=10p ps=40u", "as=0 ps=0"),                # zeros with no lump before them
    ("as=10p ps=40u", "as=10p"),                   # no perimeter
    ("as=0 ps=0 w=8u l=1u pre_layout=0 rfmode=1\nX2", "as=0 ps=8u w=8u l=1u pre_layout=0 rfmode=1\nX2"),
    ("ad=1.52p pd=8.38u as=0 ps=0", "ad=1.52p pd=8.38u as=10p ps=40u"),  # two equal lumps
])
def test_garbled_diffusion_stops(old, new):
    text = LUMP.replace(old, new, 1)
    assert text != LUMP
    with pytest.raises(SystemExit):
        fold(text)


def test_a_dummy_at_zero_without_a_lump_stops():
    # the form of fold_fingers.spice before the diffusion was shared out; it folded silently then
    with pytest.raises(SystemExit):
        fold((CASES / "fold_fingers_zero_dummy.spice").read_text())
