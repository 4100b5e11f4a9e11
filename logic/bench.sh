#!/bin/sh
# range control logic: self-checking bench around the model, and the reset test

root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
work=${SIGNOFF_DIR:-$root/build/logic}

# failure messages shown here, the rest stay in the log
SHOWN=20

die() {
  echo "logic bench: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null 2>&1 || die "$tool not found on PATH"
done
mkdir -p "$work" || die "cannot create $work"
work=$(cd "$work" && pwd) || die "cannot enter $work"

# compile, run, and print the bench's one figure line
run() {
  name=$1
  figure=$2
  shift 2
  log=$work/$name.log

  if ! iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log" >&2
    die "$name does not compile"
  fi
  if ! vvp -n "$work/$name.vvp" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    die "$name did not run to the end, see $log"
  fi

  lines=$(grep -c -E "^$figure = [0-9]+\$" "$log")
  [ "$lines" -eq 1 ] || die "$name printed $lines lines '$figure = N', see $log"

  # messages only, prefixed so that none of them reads as a figure
  grep -v -E '^FAIL|^[A-Za-z_][A-Za-z0-9_.]* = |\$finish called' "$log" | sed "s/^/$name: /"
  grep '^FAIL' "$log" | head -n "$SHOWN" | sed "s/^/$name: /"
  messages=$(grep -c '^FAIL' "$log")
  if [ "$messages" -gt "$SHOWN" ]; then
    echo "$name: $((messages - SHOWN)) more failure messages in $log"
  fi
  grep -E "^$figure = [0-9]+\$" "$log"
}

cd "$root" || exit 1
run gain_ctrl_tb failures logic/gain_ctrl_tb.sv logic/gain_ctrl.sv model/doctia_model.sv
run gain_ctrl_reset_tb reset_unknowns logic/gain_ctrl_reset_tb.sv logic/gain_ctrl.sv
