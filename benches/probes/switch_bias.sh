#!/bin/sh
# Reruns the tt mismatch samples of the last signoff run with the switch gates held
# by an ideal source at the nominal LO bias, in place of MP3, MRS and MRX.
set -eu
runs=build/signoff/mixer/spec/twotone
bias=${1:-1.16251}
probe=build/probes/switch_bias
rm -rf "$probe"

for sample in $(seq 1 20); do
  source="$runs/tt_sample_$sample"
  [ -f "$source/run.sp" ] || { echo "switch_bias: no $source/run.sp; run signoff first" >&2; exit 1; }
  folder="$probe/tt_sample_$sample"
  mkdir -p "$folder"
  cp "$source/run.sp" build/signoff/mixer/spice/.spiceinit "$folder/"
  sed -e "s/^XMP3 .*/Vswitch switch_bias VSS $bias/" -e '/^XMRS /d' -e '/^XMRX /d' \
    "$source/cells.spice" > "$folder/cells.spice"
  grep -q '^Vswitch ' "$folder/cells.spice" || { echo "switch_bias: no MP3 in $source/cells.spice" >&2; exit 1; }
done

# ONE RUN A CORE
seq 1 20 | xargs -P "$(nproc)" -I{} sh -c \
  "cd $probe/tt_sample_{} && SPICE_USERINIT_DIR=. ngspice -b run.sp > ngspice.log 2>&1"

for sample in $(seq 1 20); do
  log="$probe/tt_sample_$sample/ngspice.log"
  if grep -qi '^error' "$log"; then
    echo "switch_bias: sample $sample failed, see $log" >&2
    exit 1
  fi
  printf 'sample %s ' "$sample"
  tr '\r' '\n' < "$log" | awk '$1 == "xdut.a" { printf "node_a = %.3f ", $2 }
    $1 == "iip2_dbm" || $1 == "iip3_dbm" { printf "%s = %.2f ", $1, $3 }'
  echo
done
