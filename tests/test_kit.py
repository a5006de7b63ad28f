import pytest

from luzline import kit, spec
from luzline.spec import Corner


def test_corners_of_the_locked_specification(request):
    process_kit = kit.open_kit()
    target = spec.load(request.config.rootpath / "signoff" / "dpa.limits.toml")

    libraries = {corner.name: process_kit.corner_libraries(corner) for corner in target.corners}

    assert [section for _, section in libraries["tt"]] == ["mos_tt", "mos_tt", "hbt_typ", "res_typ", "cap_typ"]
    assert [section for _, section in libraries["slow_hot"]] == ["mos_ss", "mos_ss", "hbt_wcs", "res_wcs", "cap_wcs"]
    assert [section for _, section in libraries["fast_cold"]] == ["mos_ff", "mos_ff", "hbt_bcs", "res_bcs", "cap_bcs"]
    assert [library.name for library, _ in libraries["tt"]] == [
        "cornerMOSlv.lib", "cornerMOShv.lib", "cornerHBT.lib", "cornerRES.lib", "cornerCAP.lib",
    ]


@pytest.mark.parametrize("field, value", [("process", "xx"), ("hbt", "sf"), ("res", "high"), ("cap", "")])
def test_unknown_corner(field, value):
    corner = dict(name="odd", process="tt", hbt="typ", res="typ", cap="typ", vdd=2.5, temp=27)
    corner[field] = value

    with pytest.raises(kit.KitError, match="corner odd"):
        kit.open_kit().corner_libraries(Corner(**corner))


def test_unknown_kit():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.open_kit("nokit")


def test_missing_kit(tmp_path):
    with pytest.raises(kit.KitError, match="no ngspice models"):
        kit.open_kit(root=tmp_path)


def test_spiceinit(tmp_path):
    process_kit = kit.open_kit()

    copied = kit.copy_spiceinit(process_kit, tmp_path / "run")

    assert copied == tmp_path / "run" / ".spiceinit"
    assert copied.read_bytes() == process_kit.spiceinit.read_bytes()
    assert process_kit.environment()["PDK"] == "ihp-sg13g2"


def test_missing_section(tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_ss_mismatch\n.ENDL mos_ss_mismatch\n")
    corner = Corner(name="slow", process="ss", hbt="wcs", res="wcs", cap="wcs", vdd=2.375, temp=85)

    with pytest.raises(kit.KitError, match="no .lib section mos_ss"):
        kit.open_kit(root=tmp_path).corner_libraries(corner)
