#!/usr/bin/env bash
# klayout with a private TMPDIR, removed afterwards. The kit's PCell library (sg13g2_pycell_lib)
# writes each preprocessed PCell module to $TMPDIR/<module>_pre.py, imports it and deletes it, so
# two klayouts sharing /tmp race: the loser fails with FileNotFoundError and has no SG13_dev
# PCells (seen in make faults, eight layouts built side by side).
#
#   mk/klayout.sh ARGS...     (KLAYOUT names the binary; default klayout on PATH)
set -euo pipefail
t=$(mktemp -d "${TMPDIR:-/tmp}/klayout.XXXXXX")
trap 'rm -rf "$t"' EXIT
TMPDIR=$t "${KLAYOUT:-klayout}" "$@"
