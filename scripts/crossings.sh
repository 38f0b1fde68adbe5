#!/usr/bin/env bash
# Runs each block's shortest bench at the crossings of the specification's ranges
# that the locked corners leave out, two runs at a time (CROSSINGS_JOBS), or with --mismatch the
# sampler at ss_cold and the comparator at tt with 8 fixed-seed samples. Usage:
#   bash scripts/crossings.sh [BENCH ...]
#   bash scripts/crossings.sh --mismatch
# Results land in build/crossings/BENCH_CASE/spec/values.csv and the rows printed
# go to build/crossings/rows.txt.
set -uo pipefail
cd "$(dirname "$0")/.."

mismatch=0
if [ "${1:-}" = "--mismatch" ]; then
  mismatch=1
  shift
fi
benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(clkgen comp loop1 loop2 switch_ron settle sampler offset)
out=build/crossings
mkdir -p "$out"

# SCRATCH CONFIGURATION
# The locked corners plus transistors against passives, which need their own
# model corners; temperature and supply crossings use --at on a locked corner.
{
  cat signoff/cavsd2.limits.toml
  cat <<'EOF'

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.62
temp = 110
res = "low"
cap = "low"

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"
EOF
} >"$out/limits.toml"
{
  sed "s|^include = .*|include = \"$out/limits.toml\"|" signoff/cavsd2.toml
  cat <<'EOF'

# MISMATCH SWEEPS
[[spec]]
name = "sfdr_switch_mismatch"
figure = "sampler.sfdr_db"
min = 80
unit = "dB"
samples = 8
corners = ["ss_cold"]
reason = "side-to-side mismatch of the two switches, where they are weakest"

[[spec]]
name = "comp_decision_mismatch"
figure = "comp.decision_ns"
max = 20
unit = "ns"
samples = 8
corners = ["tt"]
reason = "comparator mismatch at nominal"

[[spec]]
name = "comp_wrong_mismatch"
figure = "comp.wrong"
max = 0
unit = "decisions"
samples = 8
corners = ["tt"]
reason = "comparator mismatch at nominal"
EOF
} >"$out/cavsd2.toml"

if [ "$mismatch" -eq 1 ]; then
  signoff sim "$out/cavsd2.toml" sampler --corner ss_cold --samples 8 -j 2 \
    --out "$out/sampler_mismatch" >"$out/sampler_mismatch.log" 2>&1
  echo "sampler mismatch exit $?"
  signoff sim "$out/cavsd2.toml" comp --corner tt --samples 8 -j 2 \
    --out "$out/comp_mismatch" >"$out/comp_mismatch.log" 2>&1
  echo "comp mismatch exit $?"
  grep -h "^row" "$out"/*_mismatch.log >"$out/rows_mismatch.txt"
  echo "rows printed: $out/rows_mismatch.txt"
  exit 0
fi

# CASES
# name, corner, extra arguments
cases=(
  "ff_hot_low ff_cold --at temp=110 --at vdd=1.62"
  "ff_hot_high ff_cold --at temp=110"
  "ss_rc_low ss_rc_low"
  "ff_rc_high ff_rc_high"
)

jobs=()
for bench in "${benches[@]}"; do
  for case in "${cases[@]}"; do
    jobs+=("$bench $case")
  done
done

run() {
  local bench=$1 name=$2 corner=$3
  shift 3
  local folder=build/crossings/${bench}_${name}
  signoff sim build/crossings/cavsd2.toml "$bench" --corner "$corner" "$@" --samples 0 --out "$folder" \
    >"$folder.log" 2>&1
  echo "$bench $name exit $?"
}
export -f run

printf '%s\n' "${jobs[@]}" | xargs -P "${CROSSINGS_JOBS:-2}" -I{} bash -c 'run {}'
grep -h "^row\|^[a-z0-9_]* [a-z_]*.*: .*=" "$out"/*.log >"$out/rows.txt"
echo "rows printed: $out/rows.txt"
