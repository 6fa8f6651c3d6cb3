import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from puttank import model  # noqa: E402
from test_model_parameters import synthetic  # noqa: E402


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text("* The cells of bench tuning\n.subckt pair tp tn\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(model, "SHARED", tmp_path / "shared")
    return header, netlist


# KEY

def test_key_ignores_the_comments_that_name_the_bench(corner):
    _, netlist = corner
    first = model.blocks_key()
    netlist.write_text("* The cells of bench phase_noise\n.subckt pair tp tn\n.ends\n")
    assert model.blocks_key() == first


def test_key_follows_the_corner_and_the_cells(corner, monkeypatch):
    header, netlist = corner
    first = model.blocks_key()
    header.write_text("* tt\n.temp 85\n")
    second = model.blocks_key()
    netlist.write_text("* The cells of bench tuning\n.subckt pair tp tn vdd\n.ends\n")
    third = model.blocks_key()
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert len({first, second, third, model.blocks_key()}) == 4


def test_key_needs_the_corner_files(corner, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(KeyError):
        model.blocks_key()


# SHARING

def test_blocks_run_once_for_benches_that_ask_together(corner, tmp_path, monkeypatch, capsys):
    calls = []

    def parameters(directory):
        calls.append(directory)
        print("tap_ratio_low = 0.30000")
        print("cpu_s_blocks = 150.0")
        return synthetic()

    monkeypatch.setattr(model, "parameters", parameters)
    found = {}
    threads = [threading.Thread(target=lambda n=n: found.setdefault(n, model.shared_parameters(tmp_path / f"b{n}")))
               for n in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert len(found) == 4
    assert {round(parameters.law(5, 0.6), 3) for parameters in found.values()} == {round(synthetic().law(5, 0.6), 3)}
    printed = capsys.readouterr().out
    assert printed.count("tap_ratio_low = 0.30000") == 4
    assert printed.count("cpu_s_blocks = 150.0") == 1
    assert printed.count("cpu_s_blocks = 0.0") == 3


def test_a_failed_block_run_stores_nothing(corner, tmp_path, monkeypatch):
    def parameters(directory):
        raise model.ModelError("ngspice failed")

    monkeypatch.setattr(model, "parameters", parameters)
    with pytest.raises(model.ModelError):
        model.shared_parameters(tmp_path)
    assert not list((tmp_path / "shared").glob("*/parameters.pickle"))
