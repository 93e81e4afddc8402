#!/bin/bash
set -u
export TMPDIR=/tmp

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work" || exit 1

die() {
  echo "run_logic: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || die "$tool is not on PATH"
done

logic_files=("$root/rtl/topqcal_logic.sv" "$root/rtl/reset_wait.sv" "$root/rtl/shaping_search.sv"
  "$root/rtl/baseline_search.sv")
model_files=("$root/model/baseline_model.sv" "$root/model/tautrim_model.sv" "$root/model/pulse_model.sv"
  "$root/model/topqcal_model.sv")
for file in "${logic_files[@]}" "${model_files[@]}"; do
  [ -f "$file" ] || die "missing $file"
done

# COMPILE
iverilog -g2012 -s logic_tb -o "$work/logic_tb.vvp" \
  "${logic_files[@]}" "${model_files[@]}" "$root/benches/logic/logic_tb.sv" \
  >"$work/logic_compile.log" 2>&1 || { cat "$work/logic_compile.log" >&2; die "logic_tb does not compile"; }
iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" \
  "${logic_files[@]}" "$root/benches/logic/reset_tb.sv" \
  >"$work/reset_compile.log" 2>&1 || { cat "$work/reset_compile.log" >&2; die "reset_tb does not compile"; }

# SIMULATE
vvp -n "$work/logic_tb.vvp" >"$work/logic_tb.log" 2>&1 || { cat "$work/logic_tb.log" >&2; die "logic_tb failed"; }
vvp -n "$work/reset_tb.vvp" >"$work/reset_tb.log" 2>&1 || { cat "$work/reset_tb.log" >&2; die "reset_tb failed"; }

# FIGURES
# Each figure must be printed exactly once, as a whole number.
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = " "$log")
  [ "$(grep -cE "^$name = " "$log")" -eq 1 ] || die "$name is missing or printed more than once in $log"
  [[ $lines =~ ^$name\ =\ [0-9]+$ ]] || die "unparsed line in $log: $lines"
  echo "$lines"
}

grep -hE '^(FAIL|UNKNOWN) ' "$work/logic_tb.log" "$work/reset_tb.log"
figure failures "$work/logic_tb.log"
figure unknown_outputs "$work/reset_tb.log"
