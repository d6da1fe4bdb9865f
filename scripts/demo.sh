#!/bin/sh
# Whole-core demo
set -eu

out=build/demo
log=$out/spec/macro/tt/run.log
rm -rf "$out" "$out.log"
mkdir -p build

# Run the macro testbench at tt in the background
echo "demo: the macro testbench at tt, about 25 minutes on one core"
signoff sim signoff/nvtcam.toml macro --corner tt --samples 0 -j 1 --out "$out" > "$out.log" 2>&1 &
run=$!

# Show each command the host completes as ngspice reaches it
tail -F --pid=$run -n +1 "$log" 2>/dev/null | grep --line-buffered '^macro:' || true
wait $run || status=$?

# End with the testbench's figures
cat "$out.log"
exit ${status:-0}
