# ---------------------------------------------------------------------------
# test_bins.py: kit model bins of the cells at ss
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from kosvane import bins

CELLS = sorted(str(path) for path in (Path(__file__).parent.parent / "cells").glob("*.spice"))


def test_every_cell_device_passes_the_check_at_ss(capsys):
    assert bins.main(CELLS) == 0
    assert "0 refused" in capsys.readouterr().out


def test_a_device_in_a_refused_bin_is_named(tmp_path, capsys):
    netlist = tmp_path / "one.spice"
    netlist.write_text("XMbad d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12\n"
                       "XMgood d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29\n")
    assert bins.main([str(netlist)]) == 1
    out = capsys.readouterr().out
    assert "W 0.42 L 19" in out and "XMbad" in out and "XMgood" not in out


def test_a_device_without_its_length_fails(tmp_path):
    netlist = tmp_path / "one.spice"
    netlist.write_text("XM1 d g s b sky130_fd_pr__pfet_01v8 w=1\n")
    assert bins.main([str(netlist)]) == 2


def test_no_device_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    assert bins.main([str(netlist)]) == 2


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bins.BinError):
        bins.refusals([("sky130_fd_pr__nfet_01v8", 1.0, 4.0)])
