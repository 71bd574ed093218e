#!/bin/sh
# Holds the sizer's loaded outputs to ngspice on the tile of a record without C_N at
# tt, with M3a at its drawn count: the LO-on output voltage and the conversion gain.
set -eu
probe=build/probes/loaded_outputs
tool=target/release/diode-mirror-sizer
record=${RECORD:-build/sizing/bare/mixer.toml}
library="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
for file in "$tool" "$record" "$library"; do
  [ -f "$file" ] || { echo "loaded_outputs: no $file" >&2; exit 1; }
done
rm -rf "$probe"
mkdir -p "$probe"
$tool netlist mixer --sizing "$record" "$probe/mixer.spice"
cp benches/drive.inc benches/tones.inc "$probe/"
header() {
  printf '%s\n.lib "%s" tt\n.temp 27\n.param vdd=1.8\n.include mixer.spice\n' "$1" "$library"
}

# LO-ON OUTPUT VOLTAGE
# The gate bias RCs take about 20 ns, so the mean is read twice, well after them.
{
  header "LO-on output voltage"
  printf 'Vrfp RFP 0 0\nVrfn RFN 0 0\n.include drive.inc\n.options reltol=1e-4\n.control\n'
  printf 'save v(outp)\ntran 13.020833333333p 400n 140n 13.020833333333p\nlinearize v(outp)\n'
  printf 'let early = mean(v(outp)[0,4607])\nlet late = mean(v(outp)[15361,19968])\n'
  printf 'print early late\n.endc\n.end\n'
} > "$probe/outputs.sp"

# CONVERSION GAIN
{
  header "conversion gain"
  tail -n +2 benches/conv.sp
} > "$probe/conv.sp"

# RUNS
for deck in outputs conv; do
  (cd "$probe" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) || { echo "loaded_outputs: ngspice failed, see $probe/$deck.log" >&2; exit 1; }
done

# READINGS
for name in early late; do
  value=$(sed -n "s/^$name = \([-0-9.e+]*\)\$/\1/p" "$probe/outputs.log")
  [ -n "$value" ] || { echo "loaded_outputs: no $name in $probe/outputs.log" >&2; exit 1; }
  echo "output $name = $value V"
done
gain=$(sed -n 's/^gain_db = \([-0-9.e+]*\)$/\1/p' "$probe/conv.log")
[ -n "$gain" ] || { echo "loaded_outputs: no gain in $probe/conv.log" >&2; exit 1; }
echo "gain_tt_db = $gain"
