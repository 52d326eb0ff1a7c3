"""`make faults`: build each planted fault in a scratch copy under build/faults/ and require the
check meant for it to fail. Prints fault | check | expected | seen and exits 1 if any fault
goes uncaught (or if the clean design itself fails a check, which would make the test vacuous).
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lvs_damage import lvs_damage  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "designs" / "lna_nc" / "lna_nc.spice"
SW_NETLIST = ROOT / "designs" / "bypass_sw" / "bypass_sw.spice"
WORK = ROOT / "build" / "faults"
ARQUEL = [str(ROOT / ".venv" / "bin" / "arquel")]


def sh(cmd: list[str]) -> subprocess.CompletedProcess:
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)


def make(target: str, name: str, netlist: Path = NETLIST, sch: Path = NETLIST, fault: str = "") -> subprocess.CompletedProcess:
    d = WORK / name
    return sh(["make", "--no-print-directory", target, f"LNA_NETLIST={netlist}", f"LNA_SCH_NETLIST={sch}",
               f"LNA_FAULT={fault}", f"LAYOUT_BUILD={d}", f"DRC_DIR={d}/drc", f"LVS_DIR={d}/lvs",
               f"LNA_PNG={d}/layout.png"])


def edited(name: str, pattern: str, repl, netlist: Path = NETLIST) -> Path:
    text = netlist.read_text()
    bad = re.sub(pattern, repl, text, flags=re.M)
    if bad == text:
        raise SystemExit(f"fault {name}: the edit did not apply to {netlist}")
    p = WORK / name / netlist.name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(bad)
    return p


def check_nl(name: str, netlist: Path) -> subprocess.CompletedProcess:
    # the corners CI holds the design to (typ and the two extremes, each at its trim code)
    return sh(ARQUEL + ["check", "designs/lna_nc", "--corners", "typ,slow,fast", "--short", "--small-only",
                        "--netlist", str(netlist), "--build", str(WORK / name / "check")])


def failed_rows(out: str) -> str:
    return ",".join(sorted({m.group(1) for m in re.finditer(r"^(\w+)\s.*FAIL$", out, re.M)})) or "none"


def sw_check(name: str, netlist: Path) -> subprocess.CompletedProcess:
    # bypass_sw small-signal rows at typ and the two extremes (IL, S11/S22, LNA-mode rows)
    return sh(ARQUEL + ["switch", "check", "designs/bypass_sw", "--corners", "typ,slow,fast", "--small-only",
                        "--netlist", str(netlist), "--build", str(WORK / name / "check")])


def sw_failed_rows(out: str) -> set[str]:
    """Rows of the `arquel switch check` table that FAIL (waiting rows included)."""
    return {m.group(1) for m in re.finditer(r"^\| (\w+) \|.*\| FAIL[^|]*\|$", out, re.M)}


def switch_faults(record) -> None:
    """The bypass switch's planted faults (issue 16), recorded with *record* like the LNA's."""
    # bypass_sw (issue 16): the series devices at a quarter of their width -> IL (the row meant
    # for it) fails where the committed sizing passes it
    nl = edited("sw_missized", r"^(XS[12] .* sg13_lv_nmos w=)(\d+)u (l=\S+ ng=)(\d+)",
                lambda m: f"{m.group(1)}{int(m.group(2)) // 4}u {m.group(3)}{max(1, int(m.group(4)) // 4)}", SW_NETLIST)
    bad, clean = sw_check("sw_missized", nl), sw_check("sw_clean", SW_NETLIST)
    fb, fc = sw_failed_rows(bad.stdout), sw_failed_rows(clean.stdout)
    il = re.search(r"^\| il \|(?:[^|]*\|){2}([^|]*)\|([^|]*)\|([^|]*)\|([^|]*)\|", bad.stdout, re.M)
    record("switch mis-sized (1/4 W)", "switch check", "IL FAIL (clean passes)", bad,
           "il" in fb and "il" not in fc and bad.returncode == 2,
           f"exit {bad.returncode}, FAIL rows {','.join(sorted(fb)) or 'none'}"
           + (f" (IL typ/slow/fast {il.group(1).strip()}/{il.group(2).strip()}/{il.group(3).strip()} dB)" if il else "")
           + f"; clean FAIL rows {','.join(sorted(fc)) or 'none'}")
    # bypass_sw: XS1's gate left floating in the layout -> LVS
    d = WORK / "sw_floatgate"
    r = sh(["make", "--no-print-directory", "switch-lvs", "SW_FAULT=floatgate", f"SW_BUILD={d}"])
    record("switch gate floating in layout", "LVS", "no match", r, r.returncode != 0 and "FAIL" in r.stdout,
           "no match" if "FAIL" in r.stdout else f"exit {r.returncode}")


def q2_halved(record) -> None:
    """Q2 multiplicity halved in the netlist: cancellation breaks, NF crosses its limit."""
    nl = edited("q2_halved", r"^(XQ2[AB]\S* .*Nx=)(\d+)", lambda m: f"{m.group(1)}{int(m.group(2)) // 2}")
    r = check_nl("q2_halved", nl)
    record("Q2 multiplicity halved", "arquel check", "exit 2, NF FAIL", r,
           r.returncode == 2 and "nf" in failed_rows(r.stdout), f"exit {r.returncode}, FAIL rows {failed_rows(r.stdout)}")


def rf_halved(record) -> None:
    """A key device mis-sized in the netlist (RF halved): gain falls."""
    nl = edited("rf_halved", r"(XRF x in vss rppd w=\S+ l=)(\d+(?:\.\d+)?)u",
                lambda m: f"{m.group(1)}{float(m.group(2)) / 2:g}u")
    r = check_nl("rf_halved", nl)
    record("RF mis-sized (halved)", "arquel check", "exit 2, S21 FAIL", r,
           r.returncode == 2 and "s21" in failed_rows(r.stdout), f"exit {r.returncode}, FAIL rows {failed_rows(r.stdout)}")


def pex_check(name: str, fault: str) -> tuple[subprocess.CompletedProcess | None, str]:
    """Lay out (with *fault*) in build/faults/<name>, extract (mk/cached.sh: the same GDS bytes are
    extracted once whichever group asks) and run the small-signal rows at typ on the extraction.
    (check result, "") or (None, why the extraction failed)."""
    d = WORK / name
    mk = make("layout", name, fault=fault)
    cdl = make(str(d / "lna_nc.cdl"), name)
    sh(["make", "--no-print-directory", "kpex-venv"])
    x = sh(["bash", "pex/extract.sh", str(d / "lna_nc.gds"), str(d / "lna_nc.cdl"), str(NETLIST),
            str(d / "pex"), "--layout-names-on-mismatch"])
    pexnl = d / "pex" / "lna_nc_pex.spice"
    if mk.returncode or cdl.returncode or x.returncode or not pexnl.exists():
        return None, f"extraction failed: {(mk.stderr + cdl.stderr + x.stdout + x.stderr)[-200:]}"
    return sh(ARQUEL + ["check", "designs/lna_nc", "--corners", "typ", "--short", "--small-only",
                        "--netlist", str(pexnl), "--build", str(d / "check")]), ""


def rf_short(record) -> None:
    """RF shorted in the layout: LVS fails, and post-layout a row fails that the clean passes."""
    r = make("lvs", "rfshort", fault="rfshort")
    record("RF shorted in layout", "LVS", "no match", r, r.returncode != 0 and "FAIL" in r.stdout,
           "no match" if "FAIL" in r.stdout else f"exit {r.returncode}")
    # ... and post-layout: extract the faulty layout and hold it against the clean extraction
    seen = {}
    for name, fault in (("pex_clean", ""), ("rfshort", "rfshort")):
        r, why = pex_check(name, fault)
        seen[name] = (r, failed_rows(r.stdout) if r is not None else why)
    rc, rf = seen["pex_clean"], seen["rfshort"]
    seen_txt = f"faulty FAIL rows {rf[1]}; clean FAIL rows {rc[1]}"
    # caught when the faulty extraction fails a row that the clean extraction passes.
    # S11 itself is not the row: a collector-base short turns Q1 into a diode (1/gm1 to
    # ground), which matches the input on its own (S11 -14.6 dB at typ); gain and NF are
    # what collapse (S21 7.5 dB, NF 7.6 dB). See README, engineering notes.
    clean_rows = set(rc[1].split(",")) if rc[0] is not None else set()
    new_rows = [x for x in (rf[1].split(",") if rf[0] is not None else []) if x and x != "none" and x not in clean_rows]
    if rc[0] is None or rf[0] is None:
        record("RF shorted in layout", "post-layout", "a row FAIL that clean passes", rf[0], False, seen_txt)
    else:
        record("RF shorted in layout", "post-layout", "a row FAIL that clean passes", rf[0],
               bool(new_rows), seen_txt)


def stab_cap(record) -> None:
    """The input stabiliser's MIM left out of the layout (its node open): LVS fails, and the
    extracted stability row (mu, 10 MHz - 50 GHz, typ) fails where the clean extraction passes."""
    r = make("lvs", "nostabcap", fault="nostabcap")
    record("stabiliser MIM left out", "LVS", "no match", r, r.returncode != 0 and "FAIL" in r.stdout,
           "no match" if "FAIL" in r.stdout else f"exit {r.returncode}")
    mu = {}
    # its own clean folder (rf_short lays out pex_clean at the same time); the extraction of the
    # same GDS bytes is done once (mk/cached.sh)
    for name, fault in (("stab_clean", ""), ("nostabcap", "nostabcap")):
        c, why = pex_check(name, fault)
        if c is None:
            mu[name] = (None, why)
            continue
        m = re.search(r"^stability\s.*\s(\S+)\s+\S+\s+(PASS|FAIL)$", c.stdout, re.M)
        mu[name] = (c, (float(m.group(1)), m.group(2)) if m else f"no stability row (exit {c.returncode})")
    ok = all(isinstance(v[1], tuple) for v in mu.values()) and \
        mu["nostabcap"][1][1] == "FAIL" and mu["stab_clean"][1][1] == "PASS"
    seen = "; ".join(f"{n} " + (f"mu_min {v[1][0]:.3f} {v[1][1]}" if isinstance(v[1], tuple) else v[1])
                     for n, v in (("faulty", mu["nostabcap"]), ("clean", mu["stab_clean"])))
    record("stabiliser MIM left out", "post-layout stability", "mu < 1 (clean >= 1)", mu["nostabcap"][0], ok, seen)


def spacing(record) -> None:
    """Emitter spacing cut: two HBTs pushed together -> DRC (Act.b is the first rule to fire)."""
    r = make("drc", "spacing", fault="spacing")
    rules = re.findall(r"^\s+(\S+)\s+\d+\s*$", r.stdout, re.M)
    record("HBT spacing cut", "DRC", "violations", r, r.returncode != 0,
           f"exit {r.returncode}, rules {','.join(rules[:5]) or r.stdout.strip()[-80:]}")


def guard_ring(record) -> None:
    """Guard ring deleted, and broken: our own check (DRC/LVS/extraction cannot see it)."""
    r = make("guardcheck", "noguard", fault="noguard")
    record("guard ring deleted", "guard check", "fail", r, r.returncode != 0, f"exit {r.returncode}")
    r = make("guardcheck", "ringgap", fault="ringgap")
    record("guard ring broken", "guard check", "fail", r, r.returncode != 0, f"exit {r.returncode}")


def centroid(record) -> None:
    """Matched units in groups instead of common centroid (Q1/Q2, and the P1/P2 mirror)."""
    r = make("centroidcheck", "nocentroid", fault="nocentroid")
    m = re.search(r"^\s+Q1\* vs Q2\*: .*offset dx (\S+) .*: (ok|FAIL)$", r.stdout, re.M)
    record("Q1/Q2 not common-centroid", "centroid check", "fail", r,
           r.returncode != 0 and m is not None and m.group(2) == "FAIL",
           f"exit {r.returncode}, offset dx {m.group(1) if m else '?'} um")
    r = make("centroidcheck", "nopcentroid", fault="nopcentroid")
    m = re.search(r"^\s+P1\* vs P2\*: .*offset dx (\S+) .*: (ok|FAIL)$", r.stdout, re.M)
    record("P1/P2 not common-centroid", "centroid check", "fail", r,
           r.returncode != 0 and m is not None and m.group(2) == "FAIL",
           f"exit {r.returncode}, P1/P2 offset dx {m.group(1) if m else '?'} um")


def layout_lvs(record) -> None:
    """General classes: a net opened in the layout, a device mis-sized in the layout -> LVS."""
    nl = edited("open_net", r"^(XRF x) in ", lambda m: f"{m.group(1)} in_open ")
    r = make("lvs", "open_net", netlist=nl)
    record("net opened in layout", "LVS", "no match", r, r.returncode != 0, "no match" if r.returncode else "match")
    nl = edited("missized", r"^(XQ1(?:_0)? .*Nx=)(\d+)", lambda m: f"{m.group(1)}{int(m.group(2)) + 1}")
    r = make("lvs", "missized", netlist=nl)
    record("Q1 mis-sized in layout", "LVS", "no match", r, r.returncode != 0, "no match" if r.returncode else "match")


#: the planted faults in the order of the table; each records one row per check it plants
FAULTS = (q2_halved, rf_halved, rf_short, stab_cap, spacing, guard_ring, centroid, layout_lvs, switch_faults,
          lvs_damage)


def main() -> int:
    """Run the fault groups side by side (one per core this run may use: each is a chain of
    make/arquel steps in its own folder; a check of a layout another group also builds is
    waited for in mk/cached.sh, never repeated) and print their rows in FAULTS' order."""
    WORK.mkdir(parents=True, exist_ok=True)
    lock = threading.Lock()

    def run(job):
        rows, last = [], [time.time()]

        def record(fault, check, expected, r, ok, seen):
            # seconds since this group's previous verdict: this check's share (CI time table)
            took, last[0] = time.time() - last[0], time.time()
            rows.append((fault, check, expected, seen, ok, took))
            with lock:
                print(f"[faults] {fault:22s} {check:14s} {'caught' if ok else 'NOT CAUGHT'}: {seen}  ({took:.0f} s)",
                      flush=True)
        job(record)
        return rows

    workers = max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        rows = [row for group in ex.map(run, FAULTS) for row in group]
    print("\n| fault | check | expected | seen | caught | s |\n| --- | --- | --- | --- | --- | --- |")
    for f, c, e, s, ok, took in rows:
        print(f"| {f} | {c} | {e} | {s} | {'yes' if ok else 'NO'} | {took:.0f} |")
    missed = [r for r in rows if not r[4]]
    print(f"\n{len(rows) - len(missed)}/{len(rows)} faults caught")
    return 1 if missed else 0


if __name__ == "__main__":
    t = time.time()
    rc = main()
    print(f"({time.time() - t:.0f} s)")
    sys.exit(rc)
