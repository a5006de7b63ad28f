from pathlib import Path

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
