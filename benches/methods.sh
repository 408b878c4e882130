#!/bin/bash
set -u
cd "$(dirname "$0")/.."

samples=${1:-20}
cores=${2:-8}
config=signoff/vinull.toml
calibration_decks="benches/system.sp benches/mismatch.sp"
out=build/methods

# the samples of the ci rows at -40 and 85 c, and the same samples at 27 c
where="--corner tt --samples $samples --at temp=-40,85,27 -j $cores"

make -s rtl layout || exit 1
rm -rf $out

# both copies before any run, each with its own sar model and layout, so that a rebuild
# in the tree during the runs cannot give the two methods different circuits
for method in trap gear; do
  mkdir -p $out/$method/tree/build
  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $out/$method/tree
  cp -r build/sar build/layout $out/$method/tree/build/
done
for deck in $calibration_decks; do
  sed -i '1a .option method=gear' $out/gear/tree/$deck
  grep -q '^\.option method=gear$' $out/gear/tree/$deck || exit 1
done

status=0
for method in trap gear; do
  (cd $out/$method/tree && signoff sim $config mismatch $where --out ../runs) || status=1
done

python3 benches/methods.py $out/trap/runs $out/gear/runs || status=1
exit $status
