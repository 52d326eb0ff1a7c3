#!/usr/bin/env bash
# RC extraction of one block's layout into the extracted view the benches simulate.
#   pex/extract.sh GDS CDL SCHEMATIC OUTDIR [kpex2spice options, e.g. --layout-names-on-mismatch]
# The cell is the schematic's first .subckt (its pin order is the view's). Writes
# OUTDIR/<cell>_pex.spice (+ OUTDIR/pex_report.json, OUTDIR/kpex/: kpex's output and kpex.log).
# Environment: KPEX_VENV (default build/kpex-venv), PEX_NPROC (default nproc),
#              PEX_TAU (TICER time constant, default 0.1p), PEX_CC_MIN (fF, default 0.1).
# One extraction per layout (mk/cached.sh): kpex's result is keyed on what it reads (the GDS and
# CDL bytes, the cell, the TICER tau, kpex_rc.py, the kpex venv's pins); another extraction of the
# same layout (a test, make faults' clean copy, make pex, arquel size) copies it.
# kpex2spice.py always runs (cheap; it takes this call's schematic and options).
set -euo pipefail
[ $# -ge 4 ] || { sed -n 2,7p "$0"; exit 1; }
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
abs() { (cd "$(dirname "$1")" && echo "$(pwd)/$(basename "$1")"); }
gds=$(abs "$1"); cdl=$(abs "$2"); sch=$(abs "$3"); out=$4; shift 4
for f in "$gds" "$cdl" "$sch"; do [ -f "$f" ] || { echo "pex: $f not found" >&2; exit 1; }; done
cell=$(awk 'tolower($1) == ".subckt" { print $2; exit }' "$sch")
[ -n "$cell" ] || { echo "pex: $sch has no .subckt line (the cell to extract)" >&2; exit 1; }
venv=${KPEX_VENV:-$root/build/kpex-venv}
nproc=${PEX_NPROC:-$(nproc 2>/dev/null || echo 1)}
mkdir -p "$out"
out=$(cd "$out" && pwd)
t0=$(date +%s)
tau=${PEX_TAU:-0.1p}
# kpex: its own LVS (fingers kept apart), 2.5D R and C with the EmWind tech-info override and the
# speed patches (pex/kpex_rc.py: the same netlist; log at info: the 60,000-line netlist echo costs a minute),
# MIM caps black-boxed (kept as cap_cmim devices), TICER reduction of the fast nodes
q() { printf '%q ' "$@"; }
# (kpex clears its output folder: its log and the tech file go in after it ends)
"$root/mk/cached.sh" --key "kpex 2.5D RC blackbox ticer $tau cell $cell" --dir "$out/kpex" \
    --done "${cell}__${cell}/${cell}_k25d_pex_netlist_reduced.spice" \
    --input "$gds" --input "$cdl" --input "$here/kpex_rc.py" --input "$here/requirements-kpex.txt" -- \
  "cd $(q "$out") && rm -rf kpex && { $(q "$venv/bin/python" "$here/kpex_rc.py" --tech-out kpex.tech.json -- \
    extract --pdk ihp_sg13g2 --gds "$gds" --schematic "$cdl" --cell "$cell" --2.5D --mode RC \
    --blackbox true --reduce ticer --reduce-tau "$tau" --threads "$nproc" --log-level info --out-dir kpex) > kpex.log 2>&1;" \
  "rc=\$?; mkdir -p kpex && mv kpex.log kpex.tech.json kpex/ 2>/dev/null; exit \$rc; }" \
  || { tail -30 "$out/kpex/kpex.log"; echo "pex: kpex failed (log $out/kpex/kpex.log)" >&2; exit 1; }
red="$out/kpex/${cell}__${cell}/${cell}_k25d_pex_netlist_reduced.spice"
[ -f "$red" ] || { echo "pex: kpex wrote no $red" >&2; exit 1; }
python3 "$here/kpex2spice.py" "$red" "$sch" "$out/${cell}_pex.spice.tmp" --cell "$cell" \
    --report "$out/pex_report.json" --cc-min "${PEX_CC_MIN:-0.1}" "$@"
mv "$out/${cell}_pex.spice.tmp" "$out/${cell}_pex.spice"
echo "pex: extraction $(( $(date +%s) - t0 )) s -> $out/${cell}_pex.spice"
