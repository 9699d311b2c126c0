#!/usr/bin/env bash
# Loop bench at tt with C_ff doubled and with Cc halved, each in a copy of the tree.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

for variant in cff_double cc_half; do
  work=$root/build/dr4/$variant
  rm -rf "$work"
  mkdir -p "$work"
  (cd "$root" && git ls-files -z | xargs -0 cp --parents -t "$work")
  mkdir -p "$work/build"
  cp -r "$root/build/gds" "$root/build/sim" "$work/build/"

  case $variant in
    cff_double)
      sed -i 's/^\(XCF2 VFB FB .*\)$/\1\nXCF3 VFB FB sky130_fd_pr__cap_mim_m3_1 W=30 L=25\nXCF4 VFB FB sky130_fd_pr__cap_mim_m3_1 W=30 L=25/' "$work/spice/ldo_ea.spice"
      grep -q '^XCF4 ' "$work/spice/ldo_ea.spice" ;;
    cc_half)
      sed -i 's/^XCC VOUT X2 sky130_fd_pr__cap_mim_m3_1 W=21 L=21/XCC VOUT X2 sky130_fd_pr__cap_mim_m3_1 W=21 L=10.5/' "$work/spice/ldo_ea.spice"
      grep -q '^XCC .* L=10.5' "$work/spice/ldo_ea.spice" ;;
  esac

  # The halved Cc is expected to miss the stability row, so the run's verdict is not the result here.
  echo "== $variant"
  (cd "$work" && signoff sim signoff/ldo.toml loop --corner tt) | tee "$root/build/dr4/$variant.txt" || true
  log=$work/build/signoff/ldo.sim.loop/spec/loop/tt/post.log
  grep '^case vfb' "$log" | grep -v ' 0ma:' || { echo "no loop cases in $log" >&2; exit 1; }
done
