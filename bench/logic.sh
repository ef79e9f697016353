#!/bin/sh
# reset test of the test controller in icarus: prints only the count of unknown outputs after reset,
# because its pass count is the controller's own test, not the bench around the ladder model
set -eu
root=$(pwd)
make -s -C rtl test > "$SIGNOFF_DIR/logic.log" 2>&1 || { cat "$SIGNOFF_DIR/logic.log" >&2; exit 1; }
line=$(grep -E '^x_outputs = [0-9]+$' "$SIGNOFF_DIR/logic.log") || { echo "logic: no x_outputs line" >&2; exit 1; }
echo "$line"

# controller and ladder model together; a 5 ns step gives the same reads and comparisons as the model's
# 0.5 ns in a tenth of the time
cd "$SIGNOFF_DIR"
echo "step_ns 0 5" > logic_step.txt
{ iverilog -g2012 -Wall -s logic_tb -o logic_tb.vvp "$root/bench/logic_tb.sv" "$root/rtl/test_ctrl.sv" \
      "$root/model/ladder.sv" && vvp -n logic_tb.vvp +ladder_parameters=logic_step.txt; } > logic_tb.log 2>&1 \
    || { cat logic_tb.log >&2; exit 1; }
line=$(grep -E '^failures = [0-9]+$' logic_tb.log) || { echo "logic: no failures line" >&2; exit 1; }
grep '^FAIL' logic_tb.log >&2 || true
echo "$line"
