from pathlib import Path

import pytest

from luzline import design, kit, netlist, opcap, spec

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="session")
def default_point():
    return design.load(ROOT / "design" / "dpa.json")


@pytest.fixture(scope="session")
def default_spec():
    return spec.load(ROOT / "signoff" / "dpa.limits.toml")


@pytest.fixture(scope="session")
def default_cells(tmp_path_factory, default_point):
    return dict(netlist.build_cells(default_point, tmp_path_factory.mktemp("spice")))


@pytest.fixture(scope="session")
def typical_cell(tmp_path_factory, default_point, default_spec, default_cells):
    """The gain cell at the block's bias at tt, with its AC sweep at 2, 7 and 12 GHz beside it."""
    folder = tmp_path_factory.mktemp("opcap")
    sweep = {"points": 3, "start": 2e9, "stop": 12e9}
    cell = opcap.operating_point(default_point, default_cells, kit.open_kit(), default_spec.typical(), folder, sweep)
    return cell, opcap.simulated_admittance(folder)
