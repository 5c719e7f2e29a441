"""The process kit on this machine: where its models, cells and tables lie.

Only IHP sg13g2 is supported. Every path is found under $PDK_ROOT at run time;
nothing from the kit is copied into the repository.
"""
from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import ObrinError
from ..tomlfile import TomlDoc
from ..spec import SPEC_PATH, corner_allowed

KIT_DIRS = {"sg13g2": "ihp-sg13g2", "ihp-sg13g2": "ihp-sg13g2"}

MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
RES_CORNERS = ("res_typ", "res_bcs", "res_wcs")
# the shipped Liberty whose header (units, thresholds, slew derate) the
# characterisation reads; its tables are not used
HEADER_LIB = "sg13g2_stdcell_typ_1p20V_25C"

_INCLUDE = re.compile(r"^\s*\.(include|inc)\s+['\"]?([^'\"\s]+)", re.I)
_LIB_FILE = re.compile(r"^\s*\.lib\s+['\"]?([^'\"\s]+)['\"]?\s+\S+", re.I)
_OSDI = re.compile(r"^\s*osdi\s+['\"]?([^'\"\s]+)", re.I)


def unknown_kit_why(name: str) -> str:
    return f"unknown process kit '{name}': OBRIN supports only sg13g2 (IHP ihp-sg13g2 under $PDK_ROOT)"


class KitError(ObrinError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path  # $PDK_ROOT/ihp-sg13g2

    @property
    def pdk(self) -> str:
        return self.root.name

    @property
    def models_dir(self) -> Path:
        return self.root / "libs.tech/ngspice/models"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech/ngspice/.spiceinit"

    @property
    def stdcell_spice(self) -> Path:
        return self.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    @property
    def tech_lef(self) -> Path:
        return self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

    @property
    def cell_lef(self) -> Path:
        return self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

    def shipped_liberty(self, name: str = "sg13g2_stdcell_typ_1p20V_25C") -> Path:
        """A shipped Liberty: its header is read, its tables only compared with."""
        path = self.root / "libs.ref/sg13g2_stdcell/lib" / f"{name}.lib"
        if not path.is_file():
            raise KitError(f"{path}: shipped Liberty '{name}' not found in kit {self.name}")
        return path

    def env(self) -> dict:
        """Environment for an ngspice run: the machine default PDK is sky130A."""
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.root.parent)
        env["PDK"] = self.pdk
        env["OMP_NUM_THREADS"] = "1"
        return env

    def prepare_run_dir(self, run_dir: Path) -> Path:
        """Make a run folder with the kit's .spiceinit beside the decks."""
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        init = run_dir / ".spiceinit"
        if not init.exists():
            shutil.copyfile(self.spiceinit, init)
        return run_dir

    def check_corner(self, mos: str, res: str, where: str = "") -> None:
        """mos and res are sections of the kit's corner files, and a pair the
        spec allows (spec.toml [corners] pairs or cross). where: the case file (its
        [corner] line is named) or any prefix for the message."""
        if mos not in MOS_CORNERS:
            raise KitError(f"{_corner_where(where, 'mos')}MOS corner '{mos}' is not a section of "
                           f"cornerMOSlv.lib (one of {', '.join(MOS_CORNERS)})")
        if res not in RES_CORNERS:
            raise KitError(f"{_corner_where(where, 'res')}resistor corner '{res}' is not a section of "
                           f"cornerRES.lib (one of {', '.join(RES_CORNERS)})")
        pairs = corner_allowed()
        if (mos, res) not in pairs:
            allowed = [r for m, r in pairs if m == mos]
            raise KitError(f"{_corner_where(where, 'res')}corner mos = '{mos}' with res = '{res}' is not a "
                           f"pair of {SPEC_PATH.name} [corners] pairs or cross (with {mos}: "
                           f"{', '.join(allowed) or 'none'})")


def _corner_where(where: str, key: str) -> str:
    """`FILE:LINE: ` of [corner] key when where is a case file, else `where: `."""
    if not where:
        return ""
    path = Path(where)
    if path.is_dir():
        path = path / "case.toml"
    if path.suffix == ".toml" and path.is_file():
        try:
            return f"{TomlDoc(path).where('corner', key)}: "
        except ObrinError:
            pass
    return f"{where}: "


def load_kit(name: str = "sg13g2", where: str = "") -> Kit:
    """The kit on this machine; where (a case's FILE:LINE) leads every error."""
    at = f"{where}: " if where else ""
    if name not in KIT_DIRS:
        raise KitError(f"{at}{unknown_kit_why(name)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"{at}PDK_ROOT is not set: it must point at the folder holding ihp-sg13g2")
    root = Path(pdk_root) / KIT_DIRS[name]
    kit = Kit(name="sg13g2", root=root)
    for path in (kit.spiceinit, kit.stdcell_spice, kit.tech_lef,
                 kit.models_dir / "cornerMOSlv.lib", kit.models_dir / "cornerRES.lib"):
        if not path.exists():
            raise KitError(f"{at}kit {name}: {path} is missing")
    return kit


# Which kit files OBRIN reads is the kit's own question: the machine check
# (obrin.environment) and the corner library's stamps (obrin.library.stamps)
# both ask it here, below them.
def _model_includes(path: Path, seen: dict) -> None:
    """path and every file it includes (.include or .lib FILE SECTION),
    recursively, relative to the including file's folder."""
    if path in seen:
        return
    if not path.is_file():
        raise KitError(f"{path}: model file missing")
    seen[path] = None
    for no, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        m = _INCLUDE.match(line) or _LIB_FILE.match(line)
        if not m:
            continue
        name = m.group(m.lastindex)
        inc = (path.parent / name)
        if not inc.is_file():
            raise KitError(f"{path}:{no}: includes {name}, which is missing")
        _model_includes(inc, seen)


def kit_files(kit) -> list:
    """The kit files a library's numbers depend on: the corner model files and
    everything they include, the .spiceinit and the OSDI models it loads, the
    stdcell netlist, the cell LEF, and the shipped Liberty whose header gives
    thresholds."""
    seen = {}
    for top in ("cornerMOSlv.lib", "cornerRES.lib"):
        _model_includes(kit.models_dir / top, seen)
    files = list(seen)
    files.append(kit.spiceinit)
    for no, line in enumerate(kit.spiceinit.read_text(errors="replace").splitlines(), 1):
        m = _OSDI.match(line)
        if m:
            p = Path(m.group(1).replace("$PDK_ROOT", str(kit.root.parent)).replace("$PDK", kit.pdk))
            if not p.is_file():
                raise KitError(f"{kit.spiceinit}:{no}: loads {m.group(1)}, which is missing")
            files.append(p)
    # the cell LEF gives the Liberty's cell areas
    files += [kit.stdcell_spice, kit.cell_lef, kit.shipped_liberty(HEADER_LIB)]
    return files
