import json
from pathlib import Path

import pytest

from luzline import design

CASE = Path(__file__).parent / "cases" / "design.json"


def test_dotted_keys():
    point = design.load(CASE)

    assert point["cell.q1.emitters"] == 2
    assert point["cell.rb.length"] == 2e-05
    assert point["output.inductors.3"] == 1.5e-10
    assert point["cell"]["q2"]["length"] == 9e-07


@pytest.mark.parametrize("key", ["cell.q3", "cell.q1.width", "output.inductors.4", "output.inductors.first"])
def test_missing_key(key):
    point = design.load(CASE)

    with pytest.raises(design.DesignError, match=f"no key {key}"):
        point[key]


@pytest.mark.parametrize("value", ["2u", None, True, 0, -1e-06, [], {}])
def test_bad_size(tmp_path, value):
    data = json.loads(CASE.read_text())
    data["cell"]["rb"]["width"] = value
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))

    with pytest.raises(design.DesignError, match="cell.rb.width"):
        design.load(path)


def test_bad_size_in_list(tmp_path):
    data = json.loads(CASE.read_text())
    data["output"]["inductors"][2] = "0.2n"
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))

    with pytest.raises(design.DesignError, match="output.inductors.2"):
        design.load(path)


def test_repeated_key(tmp_path):
    path = tmp_path / "design.json"
    path.write_text('{"cell": {"q1": 1, "q1": 2}}')

    with pytest.raises(design.DesignError, match="q1 is given twice"):
        design.load(path)


def test_garbled(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(CASE.read_text()[:-20])

    with pytest.raises(design.DesignError, match="not valid JSON"):
        design.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="cannot read"):
        design.load(tmp_path / "absent.json")


def sized_values():
    return {"input": {"diameters": [1.2e-4, 2.2e-4], "termination_length": 1.3e-6}}


def test_record_writes_and_then_leaves_the_file(tmp_path):
    path = tmp_path / "point.json"
    path.write_text(json.dumps({"lines": {"taper": 1.5}, "loops": {"width": 1e-5}}, indent=2) + "\n")

    assert design.record(path, "lines.sized", sized_values()) is True
    point = design.load(path)
    assert point["lines.sized.input.diameters.1"] == 2.2e-4
    assert point["lines.taper"] == 1.5 and point["loops.width"] == 1e-5
    written = path.read_text()

    assert design.record(path, "lines.sized", sized_values()) is False
    assert path.read_text() == written
    assert sorted(item.name for item in tmp_path.iterdir()) == ["point.json"]


def test_record_keeps_the_committed_layout(tmp_path):
    committed = Path(__file__).parent.parent / "design" / "dpa.json"
    path = tmp_path / "dpa.json"
    path.write_text(committed.read_text())
    values = json.loads(committed.read_text())["lines"]["sized"]
    assert design.record(path, "lines.sized", values) is False
    assert path.read_text() == committed.read_text()


@pytest.mark.parametrize(
    "key, values, message",
    [
        ("lines.sized", {"input": {"diameters": [-1e-4]}}, "positive size"),
        ("lines.sized", {"input": {"diameters": []}}, "is empty"),
        ("lines.sized", {"input": {"termination_length": "1u"}}, "must be a number"),
        ("nothing.sized", sized_values(), "no branch nothing"),
    ],
)
def test_record_refuses(tmp_path, key, values, message):
    path = tmp_path / "point.json"
    text = json.dumps({"lines": {"taper": 1.5}}, indent=2) + "\n"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=message):
        design.record(path, key, values)
    assert path.read_text() == text


@pytest.mark.parametrize("text, message", [('{"lines": {"taper": 1.5,}}', "Expecting"), ("[1, 2]", "JSON object")])
def test_record_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "point.json"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=message):
        design.record(path, "lines.sized", sized_values())
    assert path.read_text() == text


def test_record_refuses_a_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="cannot read"):
        design.record(tmp_path / "point.json", "lines.sized", sized_values())
