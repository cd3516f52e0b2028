#!/bin/sh
# Runs benches/logic_smoke.sp with both views of ibacs_phase -- the
# co-simulation view (cells/ibacs_phase_cosim.sp, RTL in d_cosim) and the
# gate-level view (build/logic/ibacs_phase_gates.sp) -- prints the two EN
# sequences side by side and exits non-zero unless both ran to the end and
# printed the same sequence. Needs `make logic` first.
#
# usage: benches/logic_smoke.sh [run_dir]     (default: a new /tmp directory)
#
# $ROOT in the deck and in the cosim view is replaced by the project root in
# copies under run_dir; the sources are not touched. ngspice runs with one
# thread and the kit's OSDI models from a .spiceinit written to run_dir.
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUN=${1:-$(mktemp -d /tmp/ibacs_logic_smoke.XXXXXX)}
mkdir -p "$RUN"
: "${PDK_ROOT:?PDK_ROOT is not set}"
OSDI=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
NCYC=27   # phase_seq lines the deck prints (k = 1 .. 27)

command -v ngspice >/dev/null || { echo "logic_smoke: ngspice not found" >&2; exit 1; }
for f in "$ROOT/build/logic/ibacs_phase.so" "$ROOT/build/logic/ibacs_phase_gates.sp"; do
  [ -f "$f" ] || { echo "logic_smoke: $f missing (run make logic)" >&2; exit 1; }
done
ls "$OSDI"/*.osdi >/dev/null 2>&1 || { echo "logic_smoke: no OSDI models in $OSDI" >&2; exit 1; }

{ echo "set num_threads=1"; for f in "$OSDI"/*.osdi; do echo "osdi $f"; done; } > "$RUN/.spiceinit"

sed "s|\$ROOT|$ROOT|g" "$ROOT/cells/ibacs_phase_cosim.sp" > "$RUN/ibacs_phase_cosim.sp"
sed -e "s|\$ROOT/cells/ibacs_phase_cosim.sp|$RUN/ibacs_phase_cosim.sp|" \
    -e "s|\$ROOT|$ROOT|g" "$ROOT/benches/logic_smoke.sp" > "$RUN/smoke_cosim.sp"
sed -e "s|\$ROOT/cells/ibacs_phase_cosim.sp|$ROOT/build/logic/ibacs_phase_gates.sp|" \
    -e "s|\$ROOT|$ROOT|g" "$ROOT/benches/logic_smoke.sp" > "$RUN/smoke_gates.sp"

status=0
for v in cosim gates; do
  if ! (cd "$RUN" && SPICE_USERINIT_DIR="$RUN" ngspice -b "smoke_$v.sp" > "$v.log" 2>&1); then
    echo "logic_smoke: ngspice failed on the $v view, see $RUN/$v.log" >&2
    status=1
  fi
  # ngspice exits 0 when d_cosim cannot load its library or a measure
  # fails; both leave these words in the log.
  if grep -n -i -E 'error|failed|warning|message:' "$RUN/$v.log" >&2; then
    echo "logic_smoke: errors or warnings in the $v view's log, see $RUN/$v.log" >&2
    status=1
  fi
  grep '^phase_seq ' "$RUN/$v.log" | awk '{print $2, $3}' > "$RUN/$v.seq" || true
  n=$(wc -l < "$RUN/$v.seq")
  if [ "$n" -ne "$NCYC" ]; then
    echo "logic_smoke: $v view printed $n of $NCYC phase_seq lines, see $RUN/$v.log" >&2
    status=1
  fi
done

for v in cosim gates; do
  echo "$v view:"; grep -E '^(ck2en_rise|ck2en_fall|en_rise_2080|en_fall_8020) ' "$RUN/$v.log" | awk '{print "  " $1, $3}' || true
done
echo "k   cosim  gates   (EN3..EN0, sampled 50 ps before CK rise at k+0.5 ns)"
paste "$RUN/cosim.seq" "$RUN/gates.seq" | awk '{m = ($2 == $4) ? "" : "   <-- differs"; printf "%-3s %s   %s%s\n", $1, $2, $4, m}'

if [ "$status" -eq 0 ] && cmp -s "$RUN/cosim.seq" "$RUN/gates.seq"; then
  echo "logic_smoke: same sequence from both views (run dir $RUN)"
else
  echo "logic_smoke: FAIL (run dir $RUN)" >&2
  exit 1
fi
