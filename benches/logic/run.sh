#!/bin/sh
# usage: benches/logic/run.sh logic|reset, from the project's root
set -eu

bench=$1
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

iverilog -g2012 -Wall -s "${bench}_bench" -o "$out/${bench}_bench.vvp" \
  rtl/swale_cal.sv benches/logic/analog_model.sv "benches/logic/${bench}_bench.sv"
vvp -n "$out/${bench}_bench.vvp"
