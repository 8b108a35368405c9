import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import hbm  # noqa: E402

LINES = [
    "stdout zap 2000 V, vss grounded, 1000 ns: gate-source 2.95 V",
    "stdout gate_source_peak_v = 2.95785",
    "stdout gate_drain_peak_v = 2.95782",
    "stdout clamp_peak_v = 2.08053",
    "stdout pad_peak_v = 4.54111",
]


def test_figures_known_answer():
    figures = hbm.printed_figures(LINES)
    assert figures == pytest.approx({"gate_source_peak_v": 2.95785, "gate_drain_peak_v": 2.95782,
                                     "clamp_peak_v": 2.08053, "pad_peak_v": 4.54111})


def test_figures_in_either_order():
    assert hbm.printed_figures(LINES[::-1]) == hbm.printed_figures(LINES)


@pytest.mark.parametrize("lines", [
    LINES[:-1],
    LINES + ["stdout pad_peak_v = 5.0"],
    LINES[:-1] + ["stdout pad_peak_v = nan-ish"],
    [],
])
def test_figures_missing_twice_or_garbled_refused(lines):
    with pytest.raises(hbm.SpiceError):
        hbm.printed_figures(lines)
