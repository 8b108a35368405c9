import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import view_gap  # noqa: E402
from view_gap import ViewError  # noqa: E402

SCHEMATIC = """row core_nf, met on the schematic: 1.9 dB (at most 4.5) at tt
core tt: nf_db=1.9172, s21_db=14.9, s11_db=-10.233, drain_wiring_ff=29.5
core ss_hot: nf_db=2.4575, s21_db=14.139, s11_db=-10.612, drain_wiring_ff=29.5
"""
EXTRACTED = """core tt: nf_db=1.8935, s21_db=15.118, s11_db=-10.263, drain_wiring_ff=20.104
core ss_hot: nf_db=2.4354, s21_db=14.321, s11_db=-10.617, drain_wiring_ff=20.104
"""


def test_figures_of_each_corner():
    figures = view_gap.bench_figures(SCHEMATIC, "core")
    assert figures["tt"]["s21_db"] == 14.9
    assert figures["ss_hot"]["s11_db"] == -10.612
    assert set(figures) == {"tt", "ss_hot"}


def test_gap_is_schematic_less_extracted():
    rows = view_gap.gaps(view_gap.bench_figures(SCHEMATIC, "core"),
                         view_gap.bench_figures(EXTRACTED, "core"), {"s21_db": 0.1, "s11_db": 0.3})
    by_key = {(row[0], row[1]): row for row in rows}
    assert by_key[("tt", "s21_db")][4] == pytest.approx(-0.218)
    assert by_key[("tt", "s21_db")][6] is False
    assert by_key[("tt", "s11_db")][4] == pytest.approx(0.03)
    assert by_key[("tt", "s11_db")][6] is True


def test_gap_in_both_orders_keeps_its_size():
    schematic = view_gap.bench_figures(SCHEMATIC, "core")
    extracted = view_gap.bench_figures(EXTRACTED, "core")
    forward = view_gap.gaps(schematic, extracted, {"s21_db": 0.1})
    backward = view_gap.gaps(extracted, schematic, {"s21_db": 0.1})
    assert [row[4] for row in forward] == pytest.approx([-row[4] for row in backward])
    assert [row[6] for row in forward] == [row[6] for row in backward]


def test_a_corner_missing_from_one_view_fails():
    extracted = view_gap.bench_figures(EXTRACTED.splitlines()[0], "core")
    with pytest.raises(ViewError):
        view_gap.gaps(view_gap.bench_figures(SCHEMATIC, "core"), extracted, {"s21_db": 0.1})


@pytest.mark.parametrize("text", ["", "sp tt: s21_db=15.0\n", "core tt: s21_db=fifteen\n",
                                  "core tt: s21_db=nan\n", "core tt: s21_db=1\ncore tt: s21_db=2\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ViewError):
        view_gap.bench_figures(text, "core")


def test_command_exits_non_zero_outside_the_bound(tmp_path):
    schematic = tmp_path / "schematic.log"
    extracted = tmp_path / "extracted.log"
    schematic.write_text(SCHEMATIC)
    extracted.write_text(EXTRACTED)
    with pytest.raises(SystemExit) as stop:
        view_gap.main(["core", str(schematic), str(extracted), "--within", "s21_db=0.1"])
    assert "differ" in str(stop.value)
    view_gap.main(["core", str(schematic), str(extracted), "--within", "s21_db=0.3"])
