import pytest

from luzline import kit, resistors

# the kit's rppd at tt: 260 ohm a square over the width plus 6 nm, and a head of 35 ohm um at each end
SHEET = 260.0
WIDENING = 6e-9
HEAD = 35e-6


def by_hand(width, length):
    return SHEET * length / (width + WIDENING) + 2 * HEAD / width


@pytest.mark.parametrize("resistance, width", [(100.0, 4e-6), (75.0, 10e-6), (1000.0, 2e-6)])
def test_rppd_length_against_the_sheet_and_heads(tmp_path, default_spec, resistance, width):
    length = resistors.length("rppd", resistance, width, kit.open_kit(), default_spec.typical(), tmp_path)
    assert round(length / resistors.GRID) * resistors.GRID == pytest.approx(length, rel=1e-9, abs=0)
    assert by_hand(width, length) == pytest.approx(resistance, rel=0.01, abs=0)


def test_rppd_resistance_against_the_sheet(tmp_path, default_spec):
    values = resistors.resistances("rppd", 4e-6, (4e-6, 40e-6), kit.open_kit(), default_spec.typical(), tmp_path)
    assert values == pytest.approx([by_hand(4e-6, 4e-6), by_hand(4e-6, 40e-6)], rel=0.01, abs=0)


@pytest.mark.parametrize(
    "model, resistance, width, message",
    [
        ("rnokit", 100.0, 4e-6, "no resistor model"),
        ("rppd", 0.0, 4e-6, "resistance 0.0 is not a positive number"),
        ("rppd", 100.0, -4e-6, "width"),
        ("rppd", float("nan"), 4e-6, "not a positive number"),
        ("rppd", "100", 4e-6, "not a positive number"),
        ("rppd", 1.0, 10e-6, "cannot be as small as"),
    ],
)
def test_length_refuses(tmp_path, default_spec, model, resistance, width, message):
    with pytest.raises(resistors.ResistorError, match=message):
        resistors.length(model, resistance, width, kit.open_kit(), default_spec.typical(), tmp_path)


@pytest.mark.parametrize(
    "readings, message",
    [
        ([[120.0, 100.0]], "does not grow with its length"),
        ([[100.0, 1000.0], [150.0]], "gives 150 ohm, not 300 ohm"),
        ([[100.0, 1000.0], [301.6]], "gives 301.6 ohm, not 300 ohm"),
        ([[100.0, 1000.0], [298.4]], "gives 298.4 ohm, not 300 ohm"),
    ],
)
def test_length_refuses_a_resistor_that_does_not_fit(tmp_path, default_spec, monkeypatch, readings, message):
    # the first reading is the fit at 1 and 10 squares, the second the check at the length found
    answers = iter(readings)
    monkeypatch.setattr(resistors, "resistances", lambda *arguments: next(answers))
    with pytest.raises(resistors.ResistorError, match=message):
        resistors.length("rppd", 300.0, 4e-6, kit.open_kit(), default_spec.typical(), tmp_path)


@pytest.mark.parametrize("check", [301.4, 298.6])
def test_length_takes_a_check_within_its_tolerance(tmp_path, default_spec, monkeypatch, check):
    # 0.47 % off either way, inside the 0.5 % that the check allows
    answers = iter([[100.0, 1000.0], [check]])
    monkeypatch.setattr(resistors, "resistances", lambda *arguments: next(answers))
    length = resistors.length("rppd", 300.0, 4e-6, kit.open_kit(), default_spec.typical(), tmp_path)
    assert length == pytest.approx(4e-6 + 200.0 / (900.0 / 36e-6), abs=resistors.GRID)
