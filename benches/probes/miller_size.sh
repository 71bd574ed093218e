#!/bin/sh
# Weighs C_N's gain at 2.4 GHz against the IM2 it leaves. Each side is a square
# cap_mim_m3_1 plate in um, one from A to C and one from B to D, added to the tile
# of a record without C_N.
set -eu
sides=${*:-3 5 7 10}
probe=build/probes/miller_size
tool=target/release/diode-mirror-sizer
record=${RECORD:-build/sizing/bare/mixer.toml}
for file in "$tool" "$record"; do
  [ -f "$file" ] || { echo "miller_size: no $file; run make $record first" >&2; exit 1; }
done
rm -rf "$probe"
mkdir -p "$probe"
netlist="$probe/mixer.spice"
$tool netlist mixer --sizing "$record" "$netlist"

# LO-ON SWEEP WITH THE UNIT PLATE
# n-sweep writes and runs the decks. It fails the sweep when Re z does not cross zero,
# which is the finding with C_N, so its status is not the probe's. Its closing line
# says that every run ended and was read, and the probe fails without it.
sed 's/^cn_units = 0$/cn_units = 1/' "$record" > "$probe/mixer.toml"
grep -q '^cn_units = 1$' "$probe/mixer.toml" || { echo "miller_size: $record holds C_N already" >&2; exit 1; }
$tool n-sweep --sizing "$probe/mixer.toml" --corners tt --stages tile --forms lo_on \
  --folder "$probe/sweep" --results "$probe/sweep.toml" -j "$(nproc)" > "$probe/sweep.log" 2>&1 || true
runs="$probe/sweep/tile/lo_on/tt"
grep -q "readings in $probe/sweep.toml\$" "$probe/sweep.log" || { echo "miller_size: n-sweep did not finish, see $probe/sweep.log" >&2; exit 1; }

# THE SAME DECKS WITH OTHER PLATES
for side in $sides; do
  for run in "$runs"/m3a_*; do
    folder="$probe/plate_$side/$(basename "$run")"
    mkdir -p "$folder"
    cp "$run/.spiceinit" "$folder/"
    sed "/^XCN[12]_1 /s/w=10 l=10/w=$side l=$side/" "$run/deck.sp" > "$folder/deck.sp"
    grep -q "^XCN1_1 .* w=$side l=$side\$" "$folder/deck.sp" || { echo "miller_size: no C_N in $run/deck.sp" >&2; exit 1; }
  done
done

# CONVERSION BENCH AT SS_HOT
# Each plate gets a copy of the configuration whose schematic is its own netlist.
for side in 0 $sides; do
  folder="$probe/conv_$side"
  mkdir -p "$folder"
  sed "s|^schematic = \"build/netlist/{cell}.spice\"\$|schematic = \"$folder/{cell}.spice\"|" \
    signoff/mixer.toml > "$probe/conv_$side.toml"
  grep -q "^schematic = \"$folder/" "$probe/conv_$side.toml" || { echo "miller_size: no schematic in signoff/mixer.toml" >&2; exit 1; }
  if [ "$side" = 0 ]; then
    cp "$netlist" "$folder/mixer.spice"
  else
    awk -v side="$side" '$1 == ".ends" {
        printf "XCN1_1 C A sky130_fd_pr__cap_mim_m3_1 w=%s l=%s\n", side, side
        printf "XCN2_1 D B sky130_fd_pr__cap_mim_m3_1 w=%s l=%s\n", side, side }
      { print }' "$netlist" > "$folder/mixer.spice"
  fi
done

# ONE RUN A CORE
# signoff sim exits non-zero when a row misses, as the gain does without C_N, so no
# job's status stops the others. A run that failed leaves no reading, and the
# readings below fail on that.
{
  for side in $sides; do
    for run in "$probe/plate_$side"/m3a_*; do
      echo "cd $run && SPICE_USERINIT_DIR=. ngspice -b deck.sp > ngspice.log 2>&1; true"
    done
  done
  for side in 0 $sides; do
    echo "signoff sim $probe/conv_$side.toml conv --corner ss_hot --schematic --samples 0 > $probe/conv_$side/conv.log 2>&1; true"
  done
} > "$probe/jobs"
tr '\n' '\0' < "$probe/jobs" | xargs -0 -P "$(nproc)" -I{} sh -c {}

# READINGS
for side in 0 $sides; do
  log="$probe/conv_$side/conv.log"
  gain=$(sed -n 's/^conv ss_hot: gain_db=\([-0-9.e]*\),.*/\1/p' "$log")
  [ -n "$gain" ] || { echo "miller_size: no gain in $log" >&2; exit 1; }
  if [ "$side" = 0 ]; then
    echo "side 0 gain_ss_hot_db = $gain"
    continue
  fi
  for log in "$probe/plate_$side"/m3a_*/ngspice.log; do
    grep -q '^im2_re = ' "$log" || { echo "miller_size: no reading in $log" >&2; exit 1; }
  done
  awk -v side="$side" -v gain="$gain" '
    FNR == 1 { fingers = FILENAME; sub(/.*m3a_/, "", fingers); sub(/\/.*/, "", fingers) }
    $1 == "im2_re" { re[fingers] = $3 }
    $1 == "im2_im" { im[fingers] = $3 }
    END {
      reference = sqrt(re[0]^2 + im[0]^2)
      best = ""
      for (count in re) if (count != 0) {
        depth = 20 * log(sqrt(re[count]^2 + im[count]^2) / reference) / log(10)
        if (best == "" || depth < least) { best = count; least = depth }
      }
      printf "side %s gain_ss_hot_db = %s least_im2_db = %.1f at %s fingers\n", side, gain, least, best
    }' "$probe/plate_$side"/m3a_*/ngspice.log
done
