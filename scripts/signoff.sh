#!/usr/bin/env bash
# Runs signoff on both configurations at the same time, with shares of the
# machine's cores sized to their work, then prints each output and verdict.
set -uo pipefail
cd "$(dirname "$0")/.."

cores=$(nproc)
# The drawn core's configuration (DRC, LVS, extraction, three settle runs and its
# layout fault) is about a thirtieth of the work of the modulator's. Its one job
# runs at lower priority beside the modulator's configuration, which has every
# core, so it takes a small share while all cores are busy and runs on the cores
# left idle once only the four modulator runs and the faults remain.
analog=1

# signoff starts runs in the order of the specification's rows, which puts the
# modulator's four transients, the longest runs, behind about 180 shorter ones.
# Half as many slots again as cores let them start sooner, and the modulator
# bench raises its own priority, so they keep a core each while the shorter
# runs share the rest.
models=$(( cores + cores / 2 ))
mkdir -p build
start=$(date +%s)

signoff run signoff/cavsd2.toml -j "$models" >build/signoff-cavsd2.log 2>&1 &
models_pid=$!
nice -n 10 signoff run signoff/cavsd2_int1.toml -j "$analog" >build/signoff-cavsd2_int1.log 2>&1 &
analog_pid=$!
wait "$models_pid"; models_status=$?
models_end=$(date +%s)
wait "$analog_pid"; analog_status=$?
analog_end=$(date +%s)

for name in cavsd2 cavsd2_int1; do
  echo "=== signoff run signoff/$name.toml"
  cat "build/signoff-$name.log"
  echo
done
echo "verdict signoff/cavsd2.toml (-j $models, $(( models_end - start )) s, exit $models_status): $(tail -n 1 build/signoff-cavsd2.log)"
echo "verdict signoff/cavsd2_int1.toml (-j $analog, $(( analog_end - start )) s, exit $analog_status): $(tail -n 1 build/signoff-cavsd2_int1.log)"
echo "signoff wall time: $(( $(date +%s) - start )) s"
[ "$models_status" -eq 0 ] && [ "$analog_status" -eq 0 ]
