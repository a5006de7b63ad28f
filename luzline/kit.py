import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
DEFAULT_ROOT = "/opt/pdk"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "wcs", "bcs")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def path(self):
        return self.root / self.name

    @property
    def ngspice(self):
        return self.path / "libs.tech" / "ngspice"

    @property
    def models(self):
        return self.ngspice / "models"

    @property
    def spiceinit(self):
        return self.ngspice / ".spiceinit"

    @property
    def klayout(self):
        return self.path / "libs.tech" / "klayout"

    def environment(self):
        environment = dict(os.environ)
        environment["PDK_ROOT"] = str(self.root)
        environment["PDK"] = self.name
        return environment

    def corner_libraries(self, corner):
        if corner.process not in PROCESSES:
            raise KitError(f"corner {corner.name}: no MOS corner {corner.process!r} in {self.name}")
        for device, spread in (("hbt", corner.hbt), ("res", corner.res), ("cap", corner.cap)):
            if spread not in SPREADS:
                raise KitError(f"corner {corner.name}: no {device} corner {spread!r} in {self.name}")

        sections = [
            ("cornerMOSlv.lib", f"mos_{corner.process}"),
            ("cornerMOShv.lib", f"mos_{corner.process}"),
            ("cornerHBT.lib", f"hbt_{corner.hbt}"),
            ("cornerRES.lib", f"res_{corner.res}"),
            ("cornerCAP.lib", f"cap_{corner.cap}"),
        ]
        libraries = []
        for name, section in sections:
            library = self.models / name
            if section not in _sections(library):
                raise KitError(f"{library}: no .lib section {section}")
            libraries.append((library, section))
        return libraries


def open_kit(name=KIT_NAME, root=None):
    if name != KIT_NAME:
        raise KitError(f"unknown kit {name!r}; luzline knows only {KIT_NAME}")
    root = Path(root or os.environ.get("PDK_ROOT") or DEFAULT_ROOT)
    kit = Kit(name, root)
    if not kit.models.is_dir():
        raise KitError(f"{kit.path}: no ngspice models of {name} there (PDK_ROOT is {root})")
    return kit


def copy_spiceinit(kit, folder):
    folder = Path(folder)
    if not kit.spiceinit.is_file():
        raise KitError(f"{kit.spiceinit}: the kit has no .spiceinit")
    folder.mkdir(parents=True, exist_ok=True)
    return Path(shutil.copyfile(kit.spiceinit, folder / ".spiceinit"))


def _sections(library):
    try:
        text = library.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{library}: cannot read the corner library ({error.strerror})") from None
    return set(re.findall(r"^\.lib\s+(\S+)\s*$", text, flags=re.IGNORECASE | re.MULTILINE))
