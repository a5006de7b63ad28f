import json
import os
from pathlib import Path

import pytest

from luzline import cli

CASES = Path(__file__).parent / "cases"


def test_study_is_not_built(capsys):
    assert cli.main(["study"]) == 2
    assert "optimiser is not built yet" in capsys.readouterr().err


def test_size_without_design_point(tmp_path, capsys):
    assert cli.main(["size", str(CASES / "spec" / "uwb.limits.toml"), "--design", str(tmp_path / "absent.json")]) == 1
    assert "absent.json: cannot read the design point" in capsys.readouterr().err


def test_size_with_unknown_kit(tmp_path, capsys):
    spec = tmp_path / "nokit.limits.toml"
    spec.write_text((CASES / "spec" / "uwb.limits.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))

    assert cli.main(["size", str(spec), "--design", str(CASES / "design.json")]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


ROOT = Path(__file__).parent.parent


def test_size_of_the_default_design(tmp_path, monkeypatch, capsys):
    # sizing writes its line values into the design point, so it runs on a copy
    point = tmp_path / "dpa.json"
    point.write_text((ROOT / "design" / "dpa.json").read_text())
    monkeypatch.chdir(tmp_path)

    assert cli.main(["size", str(ROOT / "signoff" / "dpa.limits.toml"), "--design", str(point)]) == 0

    printed = capsys.readouterr().out
    assert "  dpa_bias: xmd1..xmd2 6 devices at 5350 nm pitch, centroids 0 0 nm apart" in printed
    assert "band mean, used for the lines: Cin " in printed
    assert "plain sums of the device capacitances" in printed
    assert "output line, terminated in 75 ohm" in printed
    assert "RFIN sees the two input lines in parallel, 50.0 ohm" in printed
    assert "Norton condition met" in printed
    assert (tmp_path / "build" / "spice" / "dpa_lines.cir").is_file()

    assert "single-turn loops on TopMetal2, w 10 um, s 5 um" in printed
    assert "lo4      76.0    41.13    19.1   0.55" in printed
    assert "loop cell dpa_drain_loop: lo1, w=10u s=5u d=121.92u nr_r=1" in printed
    for path in ("spice/inductor2.lib", "spice/dpa_drain_loop.spice", "gds/dpa_drain_loop.gds", "extract/dpa_drain_loop.spice"):
        assert (tmp_path / "build" / path).is_file()

    assert "gain budget at tt: gm_eff 14.42 to 18.87 mS" in printed
    assert "output line termination: 75 ohm, rppd w 10 um, l 2.62 um" in printed
    assert "lines.sized unchanged" in printed
    assert point.read_text() == (ROOT / "design" / "dpa.json").read_text()
    assert "block dpa: build/spice/dpa.spice" in printed
    assert (tmp_path / "build" / "spice" / "dpa.spice").is_file()


def test_size_writes_the_line_values(tmp_path, monkeypatch, capsys):
    data = json.loads((ROOT / "design" / "dpa.json").read_text())
    committed = data["lines"].pop("sized")
    point = tmp_path / "dpa.json"
    point.write_text(json.dumps(data, indent=2) + "\n")
    monkeypatch.chdir(tmp_path)

    assert cli.main(["size", str(ROOT / "signoff" / "dpa.limits.toml"), "--design", str(point)]) == 0

    assert "lines.sized written" in capsys.readouterr().out
    assert json.loads(point.read_text())["lines"]["sized"] == committed


@pytest.mark.parametrize(
    "before, now, kept",
    [(122.02e-6, 122.04e-6, True), (122.04e-6, 122.02e-6, True), (122.02e-6, 122.05e-6, False), (None, 122.02e-6, False)],
)
def test_keep_within_two_steps(before, now, kept):
    assert cli._keep(before, now, 2 * 10e-9) == (before if kept else now)


def test_size_keeps_committed_values_within_two_steps(tmp_path, monkeypatch, capsys):
    data = json.loads((ROOT / "design" / "dpa.json").read_text())
    sized = data["lines"]["sized"]
    sized["output"]["diameters"][1] = round(sized["output"]["diameters"][1] + 20e-9, 9)
    sized["input"]["termination_length"] = round(sized["input"]["termination_length"] - 10e-9, 12)
    point = tmp_path / "dpa.json"
    point.write_text(json.dumps(data, indent=2) + "\n")
    monkeypatch.chdir(tmp_path)

    assert cli.main(["size", str(ROOT / "signoff" / "dpa.limits.toml"), "--design", str(point)]) == 0

    printed = capsys.readouterr().out
    assert "lines.sized written" in printed
    written = json.loads(point.read_text())["lines"]["sized"]
    assert written["output"]["diameters"] == sized["output"]["diameters"]
    assert written["input"]["termination_length"] == sized["input"]["termination_length"]
    assert written["output"]["inductors"][1] > sized["output"]["inductors"][1]
    assert "xlo1 o1 o2 VSS inductor2 w=10u s=5u d=121.94u nr_r=1" in (tmp_path / "build" / "spice" / "dpa.spice").read_text()


def test_size_with_a_line_inductor_too_large_to_draw(tmp_path, monkeypatch, capsys):
    # 110 ohm input lines need about 0.7 nH a section, over the largest loop
    data = json.loads((ROOT / "design" / "dpa.json").read_text())
    data["lines"]["input"]["impedance"] = 110
    point = tmp_path / "dpa.json"
    point.write_text(json.dumps(data, indent=2) + "\n")
    monkeypatch.chdir(tmp_path)

    assert cli.main(["size", str(ROOT / "signoff" / "dpa.limits.toml"), "--design", str(point)]) == 1

    captured = capsys.readouterr()
    assert "la1     702.1  not drawn" in captured.out
    assert "the block needs every line inductor as a loop, and la1, la2, la3, lb1, lb2, lb3 cannot be drawn" in captured.err
    assert json.loads(point.read_text()) == data


def test_size_with_a_failed_ngspice_run(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no licence for this'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.chdir(tmp_path)

    assert cli.main(["size", str(ROOT / "signoff" / "dpa.limits.toml"), "--design", str(ROOT / "design" / "dpa.json")]) == 1

    error = capsys.readouterr().err
    assert "ngspice failed (Error: no licence for this)" in error


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("GHz grid", "GHz", "no row names the band"),
        ("min = 4\n", 'min = "four"\n', "finite number"),
    ],
)
def test_size_with_a_broken_specification(tmp_path, capsys, old, new, message):
    text = (CASES / "spec" / "uwb.limits.toml").read_text()
    assert old in text
    path = tmp_path / "broken.limits.toml"
    path.write_text(text.replace(old, new))

    assert cli.main(["size", str(path), "--design", str(ROOT / "design" / "dpa.json")]) == 1
    assert message in capsys.readouterr().err


def test_size_with_no_drawable_drain_loop(tmp_path, monkeypatch, capsys):
    # a gap off the 10 nm grid leaves every loop undrawn, so no drain loop cell can be built
    data = json.loads((ROOT / "design" / "dpa.json").read_text())
    data["loops"]["space"] = 5.005e-06
    point = tmp_path / "dpa.json"
    point.write_text(json.dumps(data))
    monkeypatch.chdir(tmp_path)

    assert cli.main(["size", str(ROOT / "signoff" / "dpa.limits.toml"), "--design", str(point)]) == 1

    captured = capsys.readouterr()
    assert "not drawn: s 5.005 um is not a multiple of 10 nm" in captured.out
    assert "no drain loop of the output line can be drawn" in captured.err
