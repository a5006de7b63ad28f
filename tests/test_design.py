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
