#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/ctrl_tb.XXXXXX")
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -o "$work/ctrl_tb" -s ctrl_tb "$root"/rtl/*.sv "$root/tb/ctrl_tb.sv"
vvp -n "$work/ctrl_tb" | tee "$work/log"

grep -q '^failures = 0$' "$work/log"
