#!/bin/sh
#-------------------------------------------------------------------------------------------
# logic_smoke.sh            Phase logic: d_cosim view against standard cells
#-------------------------------------------------------------------------------------------
# Argument: a run folder (default a new one under /tmp). Needs make logic first.
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUN=${1:-$(mktemp -d /tmp/ibacs_logic_smoke.XXXXXX)}
mkdir -p "$RUN"
: "${PDK_ROOT:?PDK_ROOT is not set}"
OSDI=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
CYCLES=27   # phase_seq lines the deck prints (k = 1 .. 27)

command -v ngspice >/dev/null || { echo "logic_smoke: ngspice not found" >&2; exit 1; }
for file in "$ROOT/build/logic/ibacs_phase.so" "$ROOT/build/logic/ibacs_phase_gates.sp"; do
  [ -f "$file" ] || { echo "logic_smoke: $file missing (run make logic)" >&2; exit 1; }
done
ls "$OSDI"/*.osdi >/dev/null 2>&1 || { echo "logic_smoke: no OSDI models in $OSDI" >&2; exit 1; }

#---- decks: $ROOT filled in, one thread, kit OSDI models ----------------------------------
{ echo "set num_threads=1"; for model in "$OSDI"/*.osdi; do echo "osdi $model"; done; } > "$RUN/.spiceinit"

sed "s|\$ROOT|$ROOT|g" "$ROOT/cells/ibacs_phase_cosim.sp" > "$RUN/ibacs_phase_cosim.sp"
sed -e "s|\$ROOT/cells/ibacs_phase_cosim.sp|$RUN/ibacs_phase_cosim.sp|" \
    -e "s|\$ROOT|$ROOT|g" "$ROOT/benches/logic_smoke.sp" > "$RUN/smoke_cosim.sp"
sed -e "s|\$ROOT/cells/ibacs_phase_cosim.sp|$ROOT/build/logic/ibacs_phase_gates.sp|" \
    -e "s|\$ROOT|$ROOT|g" "$ROOT/benches/logic_smoke.sp" > "$RUN/smoke_gates.sp"

#---- both views ---------------------------------------------------------------------------
status=0
for view in cosim gates; do
  if ! (cd "$RUN" && SPICE_USERINIT_DIR="$RUN" ngspice -b "smoke_$view.sp" > "$view.log" 2>&1); then
    echo "logic_smoke: ngspice failed on the $view view, see $RUN/$view.log" >&2
    status=1
  fi
  # ngspice exits 0 when d_cosim cannot load its library or a measure fails; both leave
  # these words in the log.
  if grep -n -i -E 'error|failed|warning|message:' "$RUN/$view.log" >&2; then
    echo "logic_smoke: errors or warnings in the $view view's log, see $RUN/$view.log" >&2
    status=1
  fi
  grep '^phase_seq ' "$RUN/$view.log" | awk '{print $2, $3}' > "$RUN/$view.seq" || true
  lines=$(wc -l < "$RUN/$view.seq")
  if [ "$lines" -ne "$CYCLES" ]; then
    echo "logic_smoke: $view view printed $lines of $CYCLES phase_seq lines, see $RUN/$view.log" >&2
    status=1
  fi
done

#---- comparison ---------------------------------------------------------------------------
for view in cosim gates; do
  echo "$view view:"; grep -E '^(ck2en_rise|ck2en_fall|en_rise_2080|en_fall_8020) ' "$RUN/$view.log" | awk '{print "  " $1, $3}' || true
done
echo "k   cosim  gates   (EN3..EN0, sampled 50 ps before CK rise at k+0.5 ns)"
paste "$RUN/cosim.seq" "$RUN/gates.seq" | awk '{m = ($2 == $4) ? "" : "   <-- differs"; printf "%-3s %s   %s%s\n", $1, $2, $4, m}'

if [ "$status" -eq 0 ] && cmp -s "$RUN/cosim.seq" "$RUN/gates.seq"; then
  echo "logic_smoke: same sequence from both views (run dir $RUN)"
else
  echo "logic_smoke: FAIL (run dir $RUN)" >&2
  exit 1
fi
