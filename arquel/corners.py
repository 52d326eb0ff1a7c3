"""Corner sets: ``corners.yaml`` -> typed :class:`Corner` objects.

A corner names one section of each kit corner library (cornerHBT.lib,
cornerMOShv.lib, cornerRES.lib, cornerCAP.lib), a temperature in C, a supply
in V and whether it draws local mismatch (``_mismatch`` sections).
"""

from __future__ import annotations

import dataclasses
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import yaml

LIB_KINDS = ("hbt", "mos", "res", "cap")
#: library kinds a design may add (cornerMOSlv.lib for blocks with sg13_lv_* devices); a corners
#: file that names one in ``lib_files`` must give its section in every corner
OPTIONAL_LIB_KINDS = ("moslv",)
CORNER_FIELDS = set(LIB_KINDS) | set(OPTIONAL_LIB_KINDS) | {"temp_c", "vdd", "mismatch"}


class CornerError(ValueError):
    """corners.yaml is malformed or names an unknown corner; names the file."""


@dataclass(frozen=True)
class Corner:
    """One corner: ``libs`` as (library file, section) pairs, ``temp_c`` in C, ``vdd`` in V."""

    name: str
    libs: list[tuple[str, str]]
    temp_c: float
    vdd: float
    mismatch: bool = False

    @property
    def set_name(self) -> str:
        """The corner set's name without a temperature tag (``slow@85C`` -> ``slow``)."""
        return self.name.split("@")[0]

    @property
    def pair(self) -> str:
        """``set@temperature`` name of this corner (``slow@85C``), whether tagged or not."""
        return f"{self.set_name}@{self.temp_c:g}C"

    def at(self, temp_c: float) -> "Corner":
        """This corner set at another temperature, named ``set@tempC``."""
        c = dataclasses.replace(self, temp_c=float(temp_c))
        return dataclasses.replace(c, name=c.pair)

    def lib_lines(self) -> list[str]:
        """The ``.lib FILE SECTION`` lines loading this corner (kit models dir on the path)."""
        return [f".lib {f} {s}" for f, s in self.libs]

    def temp_line(self) -> str:
        """The ``.temp`` line for this corner."""
        return f".temp {self.temp_c:g}"


@dataclass(frozen=True)
class CornerSet:
    """All corners of one design plus the trim ``temperatures`` (C)."""

    path: Path
    corners: dict[str, Corner]
    temperatures: list[float]
    sets: dict[str, list[str]] = dataclasses.field(default_factory=dict)
    sets_path: Path | None = None

    def named_set(self, name: str) -> list[str]:
        """Corner names of the named set ``name`` (``sets:`` of corners.yaml, or of the block's
        checks.yaml); raises :class:`CornerError` naming the file and the set."""
        try:
            return list(self.sets[name])
        except KeyError:
            raise CornerError(f"{self.sets_path or self.path}: sets.{name}: missing corner set "
                              f"(sets: {', '.join(self.sets) or 'none'})") from None

    def plain(self) -> list[str]:
        """Every corner set that is not a mismatch one, in file order."""
        return [n for n, c in self.corners.items() if not c.mismatch]

    def corner(self, name: str) -> Corner:
        """Corner ``name``; raises :class:`CornerError` naming the file and the corner."""
        try:
            return self.corners[name]
        except KeyError:
            raise CornerError(f"{self.path}: unknown corner {name!r} "
                              f"(known: {', '.join(self.corners)})") from None

    def names(self) -> list[str]:
        """Corner names in file order."""
        return list(self.corners)


def _fail(path: Path, where: str, msg: str) -> CornerError:
    return CornerError(f"{path}: {where}: {msg}")


def load_corners(path: str | Path) -> CornerSet:
    """Load ``corners.yaml`` (or the one inside a design directory)."""
    p = Path(path)
    if p.is_dir():
        p = p / "corners.yaml"
    try:
        raw: Any = yaml.safe_load(p.read_text())
    except OSError as e:
        raise CornerError(f"{p}: cannot read: {e.strerror}") from None
    except yaml.YAMLError as e:
        raise CornerError(f"{p}: malformed YAML: {e}") from None
    if not isinstance(raw, dict):
        raise _fail(p, "top", "expected a mapping")
    files = raw.get("lib_files")
    if not isinstance(files, dict) or not set(LIB_KINDS) <= set(files) <= set(LIB_KINDS) | set(OPTIONAL_LIB_KINDS):
        raise _fail(p, "lib_files", f"expected a mapping with keys {', '.join(LIB_KINDS)} "
                    f"(optional: {', '.join(OPTIONAL_LIB_KINDS)})")
    kinds = LIB_KINDS + tuple(k for k in OPTIONAL_LIB_KINDS if k in files)
    temps = raw.get("temperatures", [])
    if not isinstance(temps, list) or not all(isinstance(t, (int, float)) for t in temps):
        raise _fail(p, "temperatures", "expected a list of numbers (C)")
    craw = raw.get("corners")
    if not isinstance(craw, dict) or not craw:
        raise _fail(p, "corners", "expected a non-empty mapping")
    corners: dict[str, Corner] = {}
    for name, c in craw.items():
        where = f"corners.{name}"
        if not isinstance(c, dict):
            raise _fail(p, where, "expected a mapping")
        unknown = sorted(set(c) - CORNER_FIELDS)
        if unknown:
            raise _fail(p, f"{where}.{unknown[0]}", "unknown field")
        for req in (*kinds, "temp_c", "vdd"):
            if req not in c:
                raise _fail(p, f"{where}.{req}", "missing field")
        extra = sorted(set(OPTIONAL_LIB_KINDS) & set(c) - set(kinds))
        if extra:
            raise _fail(p, f"{where}.{extra[0]}", "library kind not in lib_files")
        mismatch = bool(c.get("mismatch", False))
        libs = [(str(files[k]), str(c[k])) for k in kinds]
        if mismatch != all(s.endswith("_mismatch") for _, s in libs):
            raise _fail(p, f"{where}.mismatch", "mismatch: true iff every section is a _mismatch one")
        nums = {}
        for k in ("temp_c", "vdd"):
            v = c[k]
            if isinstance(v, bool) or not isinstance(v, (int, float)):
                raise _fail(p, f"{where}.{k}", f"value {v!r} is not a number")
            nums[k] = float(v)
        corners[str(name)] = Corner(name=str(name), libs=libs, temp_c=nums["temp_c"],
                                    vdd=nums["vdd"], mismatch=mismatch)
    from .spec import SpecError, side_section
    try:
        sraw, spath = side_section(p, raw, "sets")
    except SpecError as e:
        raise CornerError(str(e)) from None
    sets: dict[str, list[str]] = {}
    if sraw is not None:
        if not isinstance(sraw, dict):
            raise _fail(spath, "sets", "expected a mapping name: [corner, ...]")
        for name, names in sraw.items():
            if not isinstance(names, list) or not names:
                raise _fail(spath, f"sets.{name}", "expected a non-empty list of corner names")
            for n in names:
                if str(n) not in corners:
                    raise _fail(spath, f"sets.{name}", f"unknown corner {n!r} (known: {', '.join(corners)})")
            sets[str(name)] = [str(n) for n in names]
    return CornerSet(path=p, corners=corners, temperatures=[float(t) for t in temps], sets=sets,
                     sets_path=spath)


def corner(name: str, path: str | Path) -> Corner:
    """Corner ``name`` from the corners file ``path`` (clear error if unknown)."""
    return load_corners(path).corner(name)


def lib_lines(name: str, path: str | Path) -> list[str]:
    """``.lib`` lines for corner ``name`` of the corners file ``path``."""
    return corner(name, path).lib_lines()


def kit_models_dir(pdk_root: str | None = None) -> Path:
    """The kit's ngspice models directory ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models)."""
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def kit_sections(lib_file: Path) -> set[str]:
    """Section names declared by ``.LIB name`` lines in a kit library (lower case)."""
    pat = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
    return {m.group(1).lower() for line in lib_file.read_text(errors="replace").splitlines()
            if (m := pat.match(line))}


def missing_sections(cs: CornerSet, models_dir: Path) -> list[str]:
    """``file:section`` strings referenced by ``cs`` but absent from the kit libraries."""
    cache: dict[str, set[str]] = {}
    missing = []
    for c in cs.corners.values():
        for f, s in c.libs:
            if f not in cache:
                cache[f] = kit_sections(models_dir / f)
            if s.lower() not in cache[f]:
                missing.append(f"{f}:{s}")
    return missing
