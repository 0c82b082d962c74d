#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/sequencer}
cells=${PDK_ROOT:-/nonexistent}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=$root/build/rtl/sequencer_cells.v

fail() {
    echo "sequencer_check: $*" >&2
    exit 1
}

run() {
    local log=$1
    shift
    "$@" >"$log" 2>&1 || fail "'$*' failed with status $?, see $log"
}

# exactly one figure line, a whole count
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = " "$log")
    [ "$(grep -cE "^$name = " "$log")" -eq 1 ] || fail "$log holds no single $name line"
    [[ $lines =~ ^$name\ =\ ([0-9]+)$ ]] || fail "$log: unreadable line '$lines'"
    echo "${BASH_REMATCH[1]}"
}

# tools and inputs
command -v iverilog >/dev/null || fail "iverilog not found"
command -v vvp >/dev/null || fail "vvp not found"
[ -f "$cells/primitives.v" ] && [ -f "$cells/sky130_fd_sc_hd.v" ] || fail "no sky130_fd_sc_hd Verilog models under $cells"
[ -f "$netlist" ] || fail "no $netlist, run make rtl"
[ "$netlist" -nt "$root/rtl/sequencer.sv" ] || fail "$netlist is older than rtl/sequencer.sv, run make rtl"

mkdir -p "$dir" || fail "cannot make $dir"
dir=$(cd "$dir" && pwd)
rm -f "$dir"/sequencer_tb.* "$dir"/reset_*

# bench around the model
run "$dir/sequencer_tb.compile.log" iverilog -g2012 -Wall -o "$dir/sequencer_tb.vvp" \
    "$root/rtl/sequencer_tb.sv" "$root/model/stelric_model.sv" "$root/model/host_phases.sv" "$root/rtl/sequencer.sv"
run "$dir/sequencer_tb.log" vvp -n "$dir/sequencer_tb.vvp" \
    "+model_parameters=$root/tests/cases/sequencer_model.params"
failures=$(figure failures "$dir/sequencer_tb.log") || exit 1

# reset test on the rtl and the kit cells, reset first by brdy and then by pd
run "$dir/reset_rtl.compile.log" iverilog -g2012 -Wall -o "$dir/reset_rtl.vvp" \
    "$root/rtl/reset_tb.sv" "$root/rtl/sequencer.sv"

# the kit's functional models expect UNIT_DELAY to be defined, and the netlist takes the bench's timescale
run "$dir/reset_cells.compile.log" iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$dir/reset_cells.vvp" \
    "$root/rtl/reset_tb.sv" "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

unknown_outputs=0
for view in rtl cells; do
    for cause in brdy pd; do
        log=$dir/reset_${view}_$cause.log
        run "$log" vvp -n "$dir/reset_$view.vvp" "+view=$view" "+reset_by=$cause"
        count=$(figure unknown_outputs "$log") || exit 1
        unknown_outputs=$((unknown_outputs + count))
    done
done

[ "$failures" -eq 0 ] || echo "sequencer_check: bench failures listed in $dir/sequencer_tb.log" >&2
[ "$unknown_outputs" -eq 0 ] || echo "sequencer_check: unknown outputs listed in $dir/reset_*_*.log" >&2

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
