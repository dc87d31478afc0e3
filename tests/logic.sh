#!/bin/sh
set -e
top=$1
folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"
iverilog -g2012 -o "$folder/$top.vvp" rtl/clock_gate.sv rtl/sequencer.sv "tests/$top.sv"
vvp -n "$folder/$top.vvp"
