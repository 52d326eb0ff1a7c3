"""Count DRC markers in KLayout .lyrdb report(s); print per rule; exit 1 if any.

    python3 layout/lyrdb_count.py build/drc/*_full.lyrdb
"""
import sys
import xml.etree.ElementTree as ET


def count(path):
    root = ET.parse(path).getroot()
    per = {}
    items = root.find("items")
    if items is None:
        return per
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        per[cat] = per.get(cat, 0) + 1
    return per


def main(paths):
    if not paths:
        print("lyrdb_count: no report given (DRC produced no .lyrdb?)")
        return 2
    total = 0
    for p in paths:
        per = count(p)
        n = sum(per.values())
        total += n
        print("%s: %d marker(s)" % (p, n))
        for k in sorted(per):
            print("  %-28s %d" % (k, per[k]))
    print("DRC total: %d" % total)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
