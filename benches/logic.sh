#!/bin/sh
set -eu

root=$(pwd)
dir=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$dir"
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
model=$root/model/cicbiquad_model.sv

# CELL NETLIST
# The Liberty functions stand in for the kit's cell models, whose specify blocks Icarus cannot read.
TMPDIR=/tmp yosys -q -l "$dir/synth.log" -p "
    read_verilog -sv $root/rtl/ctrl.sv
    synth -top ctrl
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    opt_clean
    read_liberty -ignore_miss_func $liberty
    hierarchy -top ctrl
    flatten
    write_verilog -noattr $dir/ctrl_cells.v"

# RUNS
figure() {
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
    if [ -z "$value" ]; then
        echo "no $1 in $2" >&2
        exit 1
    fi
    echo "$value"
}

run() {
    name=$1
    shift
    iverilog -g2012 -o "$dir/$name.vvp" "$@"
    vvp -n "$dir/$name.vvp" > "$dir/$name.log"
    grep -E '^(FAIL|unknown)' "$dir/$name.log" >&2 || true
}

run bench_rtl -DWITH_MODEL "$root/rtl/ctrl.sv" "$model" "$root/benches/ctrl_tb.sv"
run bench_cells "$dir/ctrl_cells.v" "$root/benches/ctrl_tb.sv"
run reset_rtl "$root/rtl/ctrl.sv" "$root/benches/ctrl_reset_tb.sv"
run reset_cells "$dir/ctrl_cells.v" "$root/benches/ctrl_reset_tb.sv"

# FIGURES
failures=0
checks=0
for name in bench_rtl bench_cells; do
    value=$(figure failures "$dir/$name.log")
    failures=$((failures + value))
    value=$(figure checks "$dir/$name.log")
    checks=$((checks + value))
done
unknown=0
for name in reset_rtl reset_cells; do
    value=$(figure reset_unknown "$dir/$name.log")
    unknown=$((unknown + value))
done
echo "checks = $checks"
echo "failures = $failures"
echo "reset_unknown = $unknown"
