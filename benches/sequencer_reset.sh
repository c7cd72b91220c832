set -eu
root=$(pwd)
cd "$SIGNOFF_DIR"
iverilog -g2012 -Wall -s sequencer_reset -o sequencer_reset.vvp \
  "$root/benches/rtl/sequencer_reset.sv" "$root/benches/rtl/testmode_bench.sv" \
  "$root/benches/rtl/wake_bench.sv" "$root/rtl/sequencer.sv"
vvp -n sequencer_reset.vvp
