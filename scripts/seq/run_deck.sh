#!/usr/bin/env bash
# Run one ngspice deck the way the sign-off tool does: in a run folder of its
# own, with $ROOT put in for the project root in the deck file only.
#
#   scripts/seq/run_deck.sh DECK RUNDIR ROOT
#
# The run folder gets the project's .spiceinit (one thread, no model check,
# the kit's OSDI models). The log is RUNDIR/<deck>.log; the lines a bench
# prints as "name = value" are shown on stdout. Exit status: ngspice's, or 1
# when the log shows a failed check ("FAIL", a measure "failed!") or
# a d_cosim that could not load its .vvp.
set -euo pipefail

deck=$1
run=$2
root=$3
pdk=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
osdi=$pdk/libs.tech/ngspice/osdi

mkdir -p "$run"
cat > "$run/.spiceinit" <<EOF
set num_threads=1
set ng_nomodcheck
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
osdi $osdi/mosvar.osdi
EOF

name=$(basename "$deck")
sed "s|\$ROOT|$root|g" "$deck" > "$run/$name"
log=$run/${name%.*}.log

rc=0
(cd "$run" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 TMPDIR=/tmp \
    ngspice -b "$name") > "$log" 2>&1 || rc=$?

# Progress lines ("Reference value") are left in the log only.
grep -E '^[A-Za-z_][A-Za-z0-9_.]* = ' "$log" || true
if grep -qE 'FAIL|failed!|Unable to open input file|mismatched XSPICE' "$log"; then
    grep -E 'FAIL|failed!|Unable to open input file|mismatched XSPICE' "$log" >&2
    [ "$rc" -ne 0 ] || rc=1
fi
echo "log: $log"
exit "$rc"
