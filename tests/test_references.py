"""The reference documents (issue 37): found by title through ../shared/references/INDEX.md, a
document that cannot be opened is an error (never an empty quote list), and no file of the
project cites one by file name or number."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from arquel import datasheet, references

ROOT = Path(__file__).resolve().parent.parent


def test_both_documents_open_by_title():
    assert "WIDEBAND LNA TOPOLOGY" in references.text(references.NC_LNA)
    assert "power/ground noise" in references.text(references.SUPPLY_NF)
    # the datasheet quotes the synthesis reference's Table 2 from the document itself
    assert any(ln.startswith("S21 [dB]") for ln in datasheet.reference_table())


def test_a_document_that_cannot_be_opened_is_an_error(tmp_path, monkeypatch):
    """No index, a title not in it, an entry without a file, a file missing: each raises, and
    the datasheet's quote fails with it rather than writing no quote."""
    with pytest.raises(references.ReferenceError, match="INDEX.md"):
        references.text(references.NC_LNA, tmp_path)
    idx = (references.REFS / "INDEX.md").read_text()
    (tmp_path / "INDEX.md").write_text(idx)
    with pytest.raises(references.ReferenceError, match="cannot read"):
        references.text(references.NC_LNA, tmp_path)  # the index names a file not there
    with pytest.raises(references.ReferenceError, match="no document titled"):
        references.text("nokit process manual", tmp_path)
    (tmp_path / "INDEX.md").write_text(re.sub(r"^File `[^`]+`.*$", "", idx, flags=re.M))
    with pytest.raises(references.ReferenceError, match="names no file"):
        references.path(references.NC_LNA, tmp_path)
    monkeypatch.setattr(references, "REFS", tmp_path)
    with pytest.raises(references.ReferenceError):
        datasheet.reference_table()


def test_no_file_cites_a_reference_by_file_name_or_number():
    """arquel/, benches/, designs/, layout/, pex/, mk/, tests/ and README.md name a document by
    its title and section: none holds a reference's file name (read from the index) or a
    numbered citation such as "reference" followed by a three-digit number."""
    names = re.findall(r"^File `([^`]+)`", (references.REFS / "INDEX.md").read_text(), re.M)
    assert len(names) == 2
    stems = [n.rsplit(".", 1)[0] for n in names]
    numbered = re.compile(r"reference\s+0\d\d|\b0\d\d_[0-9a-f]{6,}", re.I)
    hits = []
    files = [ROOT / "README.md"] + [f for d in ("arquel", "benches", "designs", "layout", "pex", "mk", "tests")
                                    for f in (ROOT / d).rglob("*") if f.is_file()]
    for f in files:
        if f.suffix in (".png", ".gds", ".pyc") or "__pycache__" in f.parts:
            continue
        for n, line in enumerate(f.read_text(errors="replace").splitlines(), 1):
            if numbered.search(line) or any(s in line for s in stems):
                hits.append(f"{f.relative_to(ROOT)}:{n}: {line.strip()[:100]}")
    assert not hits, "cited by file name or number:\n" + "\n".join(hits)
