from pathlib import Path

import pytest

from layout.fold import fold

CASES = Path(__file__).parent / "cases"


def devices(text):
    header, folded, rest, fingers, instances = fold(text)
    return folded, rest, fingers, instances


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
