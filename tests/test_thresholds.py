import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def rtl_table():
    text = (ROOT / "rtl/puttank_cal.sv").read_text()
    rule = re.search(r"round\((\d+) \* ([\d.]+) \*\* \(7\.5 - j\)\)", text)
    table = re.search(r"THRESHOLDS = \{([^}]*)\}", text)
    if rule is None or table is None:
        pytest.fail("rtl/puttank_cal.sv holds no threshold rule in its comment or no THRESHOLDS table")
    values = [int(value) for value in re.findall(r"16'd(\d+)", table.group(1))]
    return float(rule.group(1)), float(rule.group(2)), values


def test_table_follows_the_rule_in_its_comment():
    target, ratio, values = rtl_table()
    assert values == [round(target * ratio ** (7.5 - j)) for j in range(15)]


def test_cosimulation_deck_copies_the_table():
    _, _, values = rtl_table()
    deck = (ROOT / "benches/logic_cosim.sp").read_text()
    copied = re.search(r"compose thresholds values ([\d ]+)", deck)
    assert copied is not None
    assert [int(value) for value in copied.group(1).split()] == values
