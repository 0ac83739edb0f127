#!/usr/bin/env bash
# Sequencer benches under Icarus
set -uo pipefail

if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

sources="rtl/sequencer.sv model/rx_model.sv"
corner=model/corners/typ
# The slowest corner of the settling record (runs/settling.md)
slowest=slow_hot
slowest_corner=model/corners/$slowest
for file in $sources $corner/rx_corner.svh $slowest_corner/rx_corner.svh bench/sequencer_tb.sv bench/sequencer_reset_tb.sv; do
    [[ -f $file ]] || { echo "sequencer: $file is missing" >&2; exit 1; }
done

# Run one simulation with a wall-clock limit, prefixing its lines so that none reads as a figure
simulate() {
    local name=$1
    shift
    timeout 600 vvp -n "$@" 2>&1 | tee "$work/$name.log" | sed -u "s/^/$name| /"
    local status=${PIPESTATUS[0]}
    if (( status != 0 )); then
        echo "sequencer: $name exited with status $status" >&2
        exit 1
    fi
}

# Build and run the protocol and level bench
echo "sequencer: compiling sequencer_tb"
iverilog -g2012 -I "$corner" -o "$work/sequencer_tb.vvp" bench/sequencer_tb.sv $sources || exit 1
simulate sequencer_tb "$work/sequencer_tb.vvp"
failures=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$work/sequencer_tb.log" | tail -n 1)
[[ -n $failures ]] || { echo "sequencer: sequencer_tb printed no failure count" >&2; exit 1; }

# Run the least hold count with the slowest corner's settling
echo "sequencer: compiling sequencer_tb with the $slowest parameters"
iverilog -g2012 -I "$slowest_corner" -o "$work/sequencer_slowest.vvp" bench/sequencer_tb.sv $sources || exit 1
simulate sequencer_slowest "$work/sequencer_slowest.vvp" +least_hold
slowest_failures=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$work/sequencer_slowest.log" | tail -n 1)
[[ -n $slowest_failures ]] || { echo "sequencer: sequencer_slowest printed no failure count" >&2; exit 1; }
failures=$(( failures + slowest_failures ))

# Build and run the reset test
echo "sequencer: compiling sequencer_reset_tb"
iverilog -g2012 -o "$work/sequencer_reset_tb.vvp" bench/sequencer_reset_tb.sv rtl/sequencer.sv || exit 1
simulate sequencer_reset_tb "$work/sequencer_reset_tb.vvp" "+dump=$work/sequencer_reset.vcd"
outputs=$(sed -n 's/^unknown output bits = \([0-9]\+\)$/\1/p' "$work/sequencer_reset_tb.log" | tail -n 1)
samples=$(sed -n 's/^samples = \([0-9]\+\)$/\1/p' "$work/sequencer_reset_tb.log" | tail -n 1)
[[ -n $outputs && -n $samples ]] || { echo "sequencer: sequencer_reset_tb printed no count" >&2; exit 1; }

# Count unknown bits of every sequencer signal, outputs included, at the sampled instants.
# A flop without reset can hide behind the output decode, where the test's own count misses it.
inner=$(python3 - "$work/sequencer_reset.vcd" "$samples" <<'PY'
import re, sys

text = open(sys.argv[1]).read()
names, widths = {}, {}
for width, code, name in re.findall(r"\$var \S+ (\d+) (\S+) (\S+)", text):
    names[code], widths[code] = name, int(width)
blocks = [block for block in re.findall(r"\$dumpall\s(.*?)\$end", text, re.S) if block.strip()]
if not names or len(blocks) != int(sys.argv[2]):
    sys.exit(f"sequencer: {len(blocks)} dumps in the VCD for {sys.argv[2]} samples")
unknown = 0
for number, block in enumerate(blocks, 1):
    for value, code in re.findall(r"^(b[01xzXZ]+ |[01xzXZ])(\S+)$", block, re.M):
        value = value.strip().lstrip("b").lower()
        value = value.rjust(widths.get(code, len(value)), "0" if value[0] == "1" else value[0])
        bits = value.count("x") + value.count("z")
        if bits:
            print(f"sequencer: sample {number}, {names.get(code, code)} has {bits} unknown bits", file=sys.stderr)
        unknown += bits
print(unknown)
PY
) || exit 1

if (( inner < outputs )); then
    echo "sequencer: the VCD shows fewer unknown bits than the outputs alone" >&2
    exit 1
fi
echo "sequencer: $outputs unknown output bits, $inner unknown bits in all sequencer signals"
echo "failures = $failures"
echo "unknown_outputs = $inner"
