set -eu
root=$(pwd)
cd "$SIGNOFF_DIR"
iverilog -g2012 -Wall -s sequencer_check -o sequencer_check.vvp \
  "$root/benches/rtl/sequencer_check.sv" "$root/rtl/sequencer.sv"
vvp -n sequencer_check.vvp
