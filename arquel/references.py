"""The project's reference documents, found by title (``../shared/references/INDEX.md``).

Files cite a document by its title and section, never by its file name: the index beside the
copies names each title's file (a ``## <title>`` heading, then ``File `<name>` ...``). A document
that cannot be found or opened is an error, never an empty quote.
"""
from __future__ import annotations

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REFS = ROOT.parent / "shared" / "references"
#: the two documents the project uses, by title (INDEX.md's headings)
NC_LNA = "Synthesis of a wideband SiGe noise-canceling LNA, two generations"
SUPPLY_NF = "Noise figure of a 900 MHz UHF RFID LNA under power/ground noise"


class ReferenceError(RuntimeError):
    """A reference document is missing from the index or cannot be read (names title and file)."""


def path(title: str, refs: Path | None = None) -> Path:
    """The file of the document titled *title*, read from ``<refs>/INDEX.md`` (default
    :data:`REFS`)."""
    refs = Path(REFS if refs is None else refs)
    index = refs / "INDEX.md"
    try:
        text = index.read_text()
    except OSError as exc:
        raise ReferenceError(f"{index}: cannot read the reference index: {exc.strerror}") from None
    m = re.search(r"^## " + re.escape(title) + r"\s*$(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not m:
        raise ReferenceError(f"{index}: no document titled {title!r}")
    f = re.search(r"^File `([^`]+)`", m.group(1), re.M)
    if not f:
        raise ReferenceError(f"{index}: the entry {title!r} names no file")
    return refs / f.group(1)


def text(title: str, refs: Path | None = None) -> str:
    """The text of the document titled *title* (ReferenceError when it cannot be opened)."""
    p = path(title, refs)
    try:
        return p.read_text(errors="replace")
    except OSError as exc:
        raise ReferenceError(f"{title!r} ({p}): cannot read: {exc.strerror}") from None
