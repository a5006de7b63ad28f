from pathlib import Path

import pytest

from luzline import spec

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "spec"


def test_locked_specification():
    target = spec.load(ROOT / "signoff" / "dpa.limits.toml")

    assert target.band == (2e9, 12e9)
    assert target.tone == 6e9
    assert [corner.name for corner in target.corners] == ["tt", "slow_hot", "fast_cold", "fast_hot"]
    assert target.corners[0].hbt == "typ"
    assert target.corners[1].hbt == "wcs"
    assert target.row("vce").maximum == 1.6
    assert target.row("mc_s21_min").samples == 20
    assert target.row("pae").stretch


def test_second_specification():
    target = spec.load(CASES / "uwb.limits.toml")

    assert target.band == (3.1e9, 10.6e9)
    assert target.tone == 6.5e9
    assert target.row("op1db").minimum == 4
    assert target.row("s11").minimum is None


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('S11 on the 3.1 to 10.6 GHz grid', 'S11 on the 2 to 12 GHz grid', "disagree on the band"),
        ("GHz grid", "GHz", "no row names the band"),
        ("10.6 GHz grid", "2 GHz grid", "empty band"),
        ("from 0.1 to 30 GHz", "from 4 to 30 GHz", "does not cover the band"),
        ("from 0.1 to 30 GHz", "from 0.1 to 10 GHz", "does not cover the band"),
        ("point, 6.5 GHz", "point, 6 GHz", "disagree on the tone"),
        ("6.5 GHz", "", "no row names the tone"),
        ("6.5 GHz", "11 GHz", "outside the band"),
        ('figure = "tone.op1db_dbm"\n', "", "figure must be"),
        ("min = 4\n", "", "neither min nor max"),
        ("min = 4\n", 'min = "4"\n', "finite number"),
        ("min = 4\n", "min = nan\n", "finite number"),
        ("max = -10\n", "max = true\n", "finite number"),
        ('name = "s21_avg"\n', 'name = "s21_avg"\nsamples = 0\n', "samples must be"),
        ('name = "s11"', 'name = "s21_avg"', "given twice"),
        ("vdd = 2.5\n", "", "vdd must be"),
        ("[[spec]]\nname = \"mu\"", "[[spec]\nname = \"mu\"", "not valid TOML"),
    ],
)
def test_broken_specification(tmp_path, old, new, message):
    text = (CASES / "uwb.limits.toml").read_text()
    assert old in text
    path = tmp_path / "broken.limits.toml"
    path.write_text(text.replace(old, new))

    with pytest.raises(spec.SpecError, match=message):
        spec.load(path)


def test_missing_specification(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load(tmp_path / "absent.limits.toml")
