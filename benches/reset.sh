#!/bin/sh
set -e
iverilog -g2012 -s tb_reset -o "$SIGNOFF_DIR/tb_reset.vvp" tests/rtl/tb_reset.sv rtl/*.sv
vvp -N "$SIGNOFF_DIR/tb_reset.vvp" > "$SIGNOFF_DIR/tb_reset.log"
last=$(tail -n 1 "$SIGNOFF_DIR/tb_reset.log")
case "$last" in
  "unknown_outputs = "[0-9]*) echo "$last" ;;
  *) echo "reset bench: the last line is not a count: $last" >&2; exit 1 ;;
esac
