#!/bin/sh
# The stated deviation's recorded run (design review H1; make deviation,
# outside CI). The product's threshold nfet MN is nfet_01v8_lvt where the
# specification names nfet_01v8; this run gives the specified device's
# figures beside the product's, never a switch in the product:
#   1. a copy of the tree at HEAD (git archive) in build/deviation/tree,
#      benches/deviation/mn_nfet_01v8.patch applied there (MN as nfet_01v8
#      in sense's schematic and layout script), `make all extracted` there;
#   2. event and thresh at the five corners on the copy, then the same on
#      the product (this tree, built by the target's prerequisites), each
#      into its own --out folder (build/deviation/copy, build/deviation/product);
#   3. docs/deviation.md from both (benches/deviation/table.py), the run named.
# Like make vex: a row the copy (or the product) misses is a result and is
# written down; the script then exits with signoff's status. A build that
# fails, or a run folder that is missing or garbled, fails before the table.
# Run from the project's root. DEV_CORNERS and DEV_JOBS trim it while working.
set -u
ROOT=$(pwd)
OUT="$ROOT/build/deviation"
CORNERS=${DEV_CORNERS:-tt,ss_cold,ss_hot,ff_cold,ff_hot}
JOBS=${DEV_JOBS:-2}
PYTHON=${PYTHON:-python3}

# the product's figures must be HEAD's, as the copy's are
if [ -n "$(git status --porcelain --untracked-files=no)" ]; then
    echo "deviation: the tree differs from HEAD (commit first): both runs must be of HEAD" >&2
    exit 2
fi
commit=$(git rev-parse --short HEAD)
started=$(date -u +%Y-%m-%d)

rm -rf "$OUT"
mkdir -p "$OUT/tree"
git archive HEAD | tar -x -C "$OUT/tree" || exit 1
(cd "$OUT/tree" && git apply benches/deviation/mn_nfet_01v8.patch) || {
    echo "deviation: the patch does not apply at $commit" >&2; exit 1; }
echo "deviation: building the copy in $OUT/tree (log: $OUT/copy_build.log)"
(cd "$OUT/tree" && make all extracted >"$OUT/copy_build.log" 2>&1) || {
    tail -20 "$OUT/copy_build.log"; echo "deviation: the copy did not build" >&2; exit 1; }

SIM="signoff sim signoff/quench.toml event thresh --corner $CORNERS --samples 0 -j $JOBS"
status=0
echo "deviation: $SIM --out $OUT/copy (in the copy)"
(cd "$OUT/tree" && $SIM --out "$OUT/copy") || status=$?
echo "deviation: $SIM --out $OUT/product"
$SIM --out "$OUT/product" || status=$?

run="make deviation ($SIM, --out build/deviation/copy in the patched copy and build/deviation/product), $started, commit $commit"
echo "$run" >"$OUT/run_name.txt"
$PYTHON benches/deviation/table.py docs/deviation.md "$run" \
    --product "$OUT/product" --copy "$OUT/copy" --corners "$CORNERS" || exit 1
exit $status
