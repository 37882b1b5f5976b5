#!/usr/bin/env bash
# ============================================================================
# run_logic.sh    Icarus run of the decoder against its bench
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
rm -f "$work/comtap_tmdec_tb.vvp" "$work/logic.log"

# Compile and run
# Icarus takes 1 s units by default, so the command file gives every module
# the bench's nanoseconds.
printf '+timescale+1ns/1ps\n' > "$work/timescale.f"
iverilog -g2012 -Wall -c "$work/timescale.f" -o "$work/comtap_tmdec_tb.vvp" \
    tb/comtap_switches_pkg.sv tb/comtap_switches.sv tb/comtap_tmdec_tb.sv rtl/comtap_tmdec.sv
vvp -n "$work/comtap_tmdec_tb.vvp" > "$work/logic.log"

# Counts
grep '^FAIL' "$work/logic.log" | head -n 40 >&2 || true
status=0
for name in failures reset_failures; do
    lines=$(grep -cE "^$name = [0-9]+$" "$work/logic.log" || true)
    if [ "$lines" -ne 1 ]; then
        echo "run_logic: $name printed $lines times in $work/logic.log" >&2
        status=1
        continue
    fi
    grep -E "^$name = [0-9]+$" "$work/logic.log"
done
exit $status
