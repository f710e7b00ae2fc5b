#!/bin/sh
# Block bench on one generated netlist with the cells' models
# usage: benches/review4/icarus_block.sh NETLIST BUILD_FOLDER
set -e
netlist=$1
build=$2
mkdir -p "$build"
iverilog -g2012 -s adder32_tb -o "$build/adder32_tb.vvp" tb/adder32_tb.v rtl/adder32.v "$netlist" \
  verilog/dbfa_1.v verilog/fa_1.v verilog/dlxtp_1.v verilog/dlxtn_1.v verilog/icg_1.v \
  verilog/inv_1.v verilog/tie.v
vvp -n "$build/adder32_tb.vvp"
