#!/bin/sh
# ----------------------------------------------------------------------
# skew.sh   Q against Q_N skew, clean and complement-shifted latch
# ----------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/skew
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2

fail() {
    echo "skew.sh: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------
# Clean and faulted trees, each built and extracted on its own
# ----------------------------------------------------------------------

rm -rf "$run"
mkdir -p "$run"
for tree in clean fault; do
    mkdir -p "$run/$tree/tree"
    (cd "$root" && git archive HEAD) | tar -x -C "$run/$tree/tree"
done
(cd "$run/fault/tree" && git apply "$root/tests/faults/complement_shift.patch") \
    || fail "tests/faults/complement_shift.patch does not apply"

for tree in clean fault; do
    (cd "$run/$tree/tree" \
        && make build/mag/sutrak_latch_1.mag schematics >"$run/$tree/make.log" 2>&1 \
        && signoff extract signoff/sutrak.toml sutrak_latch_1 --out "$run/$tree/extract" \
            --to "$run/$tree" >"$run/$tree/extract.log" 2>&1) \
        || fail "the $tree latch did not build or extract, see $run/$tree"
done

# ----------------------------------------------------------------------
# Skew at three time steps
# ----------------------------------------------------------------------

for tree in clean fault; do
    folder=$run/$tree
    cp "$kit/libs.tech/ngspice/.spiceinit" "$folder/"
    echo "set num_threads=1" >>"$folder/.spiceinit"
    cp "$root/symcheck/latch_skew.sp" "$folder/"
    (cd "$folder" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b latch_skew.sp >skew.log 2>&1) \
        || fail "ngspice failed, see $folder/skew.log"
    if grep -E '^Error|aborted|failed' "$folder/skew.log" >&2; then
        fail "errors in $folder/skew.log"
    fi
    count=$(grep -Ec '^skew_d_(rise|fall) += +[-+0-9.e]+' "$folder/skew.log" || true)
    [ "$count" = 6 ] || fail "$folder/skew.log holds $count of the 6 skew figures"
    echo "$tree"
    grep -E '^step|^skew_d' "$folder/skew.log"
done
