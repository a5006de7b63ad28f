import pytest

from luzline import kit, ngspice, spec
from luzline.spec import Corner

CORNER = Corner(name="tt", process="tt", hbt="typ", res="typ", cap="typ", vdd=2.5, temp=27)

DIVIDER = """divider
r1 vdd out 3k
r2 out 0 1k
vs vdd 0 DC {vdd}
.control
op
let out_v = v(out)
print out_v
.endc
.end
"""


@pytest.fixture(scope="module")
def process_kit():
    return kit.open_kit()


def test_run_prints_figures(tmp_path, process_kit):
    printed = ngspice.run(DIVIDER, tmp_path, process_kit, CORNER, figures=["out_v"])

    assert printed["out_v"] == pytest.approx(2.5 / 4)
    deck = (tmp_path / ngspice.DECK).read_text().splitlines()
    assert deck[0] == "divider"
    assert ".temp 27" in deck and ".param vdd=2.5" in deck
    assert any(line.startswith(".lib ") and line.endswith(" hbt_typ") for line in deck)
    assert (tmp_path / ".spiceinit").is_file()


def test_run_at_another_corner(tmp_path, process_kit):
    corner = Corner(name="low", process="ss", hbt="wcs", res="wcs", cap="wcs", vdd=2.0, temp=85)

    assert ngspice.run(DIVIDER, tmp_path, process_kit, corner)["out_v"] == pytest.approx(0.5)


def test_missing_figure(tmp_path, process_kit):
    with pytest.raises(ngspice.NgspiceError, match="printed no gain_db"):
        ngspice.run(DIVIDER, tmp_path, process_kit, CORNER, figures=["out_v", "gain_db"])


@pytest.mark.parametrize(
    "old, new",
    [
        ("r2 out 0 1k", "x2 out 0 nosuchcell"),
        ("let out_v = v(out)", "let out_v = v(nowhere)"),
        ("print out_v", "print out_w"),
    ],
)
def test_failed_run(tmp_path, process_kit, old, new):
    with pytest.raises(ngspice.NgspiceError, match="ngspice failed"):
        ngspice.run(DIVIDER.replace(old, new), tmp_path, process_kit, CORNER, figures=["out_v"])


def test_figure_printed_twice(tmp_path, process_kit):
    with pytest.raises(ngspice.NgspiceError, match="printed twice"):
        ngspice.run(DIVIDER.replace("print out_v", "print out_v\nprint out_v"), tmp_path, process_kit, CORNER)


def test_missing_include(tmp_path, process_kit):
    with pytest.raises(ngspice.NgspiceError, match="no such netlist"):
        ngspice.run(DIVIDER, tmp_path, process_kit, CORNER, includes=[tmp_path / "absent.spice"])


def test_no_ngspice(tmp_path, process_kit, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(ngspice.NgspiceError, match="not on PATH"):
        ngspice.run(DIVIDER, tmp_path, process_kit, CORNER)


@pytest.mark.parametrize("text", ["x = nan", "x = inf"])
def test_parse_refuses_non_finite(text):
    with pytest.raises(ngspice.NgspiceError, match="x is"):
        ngspice.parse(text, "case")


def test_parse_skips_tables_and_complex_values():
    printed = ngspice.parse("v(out) = 1.0e+00,0.0e+00\nIndex frequency\ngain = -3.5e-01\n", "case")

    assert printed == {"gain": -0.35}


def test_typical_corner(request):
    target = spec.load(request.config.rootpath / "signoff" / "dpa.limits.toml")

    assert target.typical().name == "tt"


def test_no_typical_corner(tmp_path, request):
    text = (request.config.rootpath / "tests" / "cases" / "spec" / "uwb.limits.toml").read_text()
    path = tmp_path / "slow.limits.toml"
    path.write_text(text.replace('process = "tt"', 'process = "ss"'))

    with pytest.raises(spec.SpecError, match="no corner has typical"):
        spec.load(path).typical()
