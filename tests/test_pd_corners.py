import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def corners(name):
    with open(ROOT / "signoff" / name, "rb") as file:
        return tomllib.load(file).get("corner", [])


def test_pd_corners_follow_the_lock():
    # lna_pd.toml can't include the lock, which holds the whole macro's rows,
    # so it keeps a copy of the corners that must change with the lock's
    locked = corners("lna.limits.toml")
    assert locked, "the lock lists no corners"
    assert corners("lna_pd.toml") == locked


def test_esd_corners_follow_the_lock():
    # lna_esd.toml keeps its own copy too, for the same reason
    assert corners("lna_esd.toml") == corners("lna.limits.toml")
