#!/usr/bin/env bash
# Typical-corner conversion of a half-scale DC input on the transistors: runs the
# modulator bench, shows its progress and prints the decimated value, its error,
# the power, the start-up time and the model's agreement.
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/conversion
run="$out/spec/modulator/tt"
python=${PYTHON:-python3}
start=$(date +%s)

echo "conversion: whole modulator on transistors at tt (1.8 V, 27 C), 74 us simulated,"
echo "conversion: with the model's block simulations beside it (two ngspice runs at a time);"
echo "conversion: this takes about 9 minutes"
signoff sim signoff/cavsd2.toml modulator --corner tt --out "$out" >"$out.log" 2>&1 &
sim=$!

# PROGRESS
shown=0
while kill -0 "$sim" 2>/dev/null; do
  sleep 10
  if [ -f "$run/command.log" ]; then
    lines=$(grep -c '^progress:' "$run/command.log" || true)
    if [ "$lines" -gt "$shown" ]; then
      grep '^progress:' "$run/command.log" | sed -n "$((shown + 1)),${lines}p" |
        while read -r _ done _ total _; do
          printf 'conversion: %5.1f of %.1f us simulated, %d s elapsed\n' \
            "$(echo "$done" | awk '{print $1 * 1e6}')" "$(echo "$total" | awk '{print $1 * 1e6}')" \
            "$(( $(date +%s) - start ))"
        done
      shown=$lines
    fi
  fi
done
wait "$sim"

# FIGURES
# signoff sim also reports rows that need parts not built yet, so its exit status
# is not the conversion's; the record and its measurement are.
if [ ! -f "$run/modulator.dat" ]; then
  echo "conversion: FAILED, the transient left no record; signoff's output:" >&2
  cat "$out.log" >&2
  exit 1
fi
if ! figures=$("$python" -m measure.modulator "$run"); then
  echo "conversion: FAILED, the record could not be measured (see above)" >&2
  exit 1
fi
value() { echo "$figures" | awk -v name="$1" '$1 == name {print $3}'; }
gap=$(awk '$1 == "model_gap_pct" {print $3}' "$run/command.log")
if [ -z "$gap" ]; then
  echo "conversion: FAILED, the model did not run beside the transistors; the bench's output:" >&2
  cat "$run/command.log" >&2
  exit 1
fi
echo
echo "decimated value      $(value dc_value) of full scale (ideal $(value dc_ideal))"
echo "error                $(value dc_error_pct) % of full scale"
echo "power                $(value power_mw) mW"
echo "start-up             $(value startup_us) us"
echo "model against them   $gap % of full scale"
echo
echo "conversion: done in $(( $(date +%s) - start )) s; run folder $run"
