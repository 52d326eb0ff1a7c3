"""Count DRC markers in KLayout .lyrdb report(s); print per rule; exit 1 if any.

    python3 layout/lyrdb_count.py build/drc/*_full.lyrdb

A report that cannot decide fails (exit 2, naming the file): no report given, a file missing or
not XML (a truncated write), or a report without its ``<categories>`` or ``<items>`` section (the
kit's DRC writes both, empty when clean). Zero markers is counted only from a whole report.
"""
import sys
import xml.etree.ElementTree as ET


class ReportError(ValueError):
    """A .lyrdb report that cannot be counted (names the file and what is missing)."""


def count(path):
    """Markers per rule (category) of one .lyrdb report; raises ReportError if it cannot decide."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise ReportError("%s: unreadable DRC report (%s)" % (path, e))
    if root.tag != "report-database":
        raise ReportError("%s: not a KLayout report database (root <%s>)" % (path, root.tag))
    for section in ("categories", "items"):
        if root.find(section) is None:
            raise ReportError("%s: no <%s> section (report cut short?)" % (path, section))
    per = {}
    for it in root.find("items").findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        if not cat:
            raise ReportError("%s: a marker without its rule (<category>)" % path)
        per[cat] = per.get(cat, 0) + 1
    return per


def main(paths):
    if not paths or any("*" in p for p in paths):
        # an unmatched shell glob arrives as the pattern itself
        print("lyrdb_count: no report given (DRC produced no .lyrdb?): %s" % " ".join(paths))
        return 2
    total = 0
    for p in paths:
        try:
            per = count(p)
        except ReportError as e:
            print("lyrdb_count: FAIL: %s" % e)
            return 2
        n = sum(per.values())
        total += n
        print("%s: %d marker(s)" % (p, n))
        for k in sorted(per):
            print("  %-28s %d" % (k, per[k]))
    print("DRC total: %d" % total)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
