#!/bin/bash
set -u

root=$PWD
work=${SIGNOFF_DIR:-$root/build/logic/seq_tb}
mkdir -p "$work" && cd "$work" || exit 1

# COMPILE
iverilog -g2012 -o seq_tb.vvp "$root/rtl/seq_tb.sv" "$root/rtl/seq.sv" "$root/model/siclide.sv" || exit 1
iverilog -g2012 -o seq_reset_tb.vvp "$root/rtl/seq_reset_tb.sv" "$root/rtl/seq.sv" || exit 1

# RUN
# Both testbenches end by $finish, and seq_tb stops itself after a fixed count of cycles.
status=0
vvp -n seq_tb.vvp > seq_tb.log 2>&1 || status=1
vvp -n seq_reset_tb.vvp > seq_reset_tb.log 2>&1 || status=1
grep -h -E '^(FAIL|FATAL|ERROR)' seq_tb.log seq_reset_tb.log
[ $status -eq 0 ] || { echo "a testbench run failed" >&2; exit 1; }

# FIGURES
python3 "$root/tools/logic_figures.py" count failures seq_tb.log || exit 1
python3 "$root/tools/logic_figures.py" count unknown_outputs seq_reset_tb.log || exit 1
