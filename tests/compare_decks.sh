#!/usr/bin/env bash
# Compares two records of tests/same_decks.sh: the decks of the build (run under build/ci/), the decks of
# the unit tests (process ids replaced), the session cache keys and the built files.
set -uo pipefail
a=$1; b=$2
norm() {  # record -> lines "kind sha"
    local r=$1
    while read -r sha dir; do
        kind=test
        case "$dir" in @ROOT@/build/ci/*) kind=build ;; esac
        s=$(sed -E -e 's#(test-tmp/[A-Za-z_]+)\.[0-9]+#\1.PID#g' -e 's#([a-z]+_(gate|case)|cornerstep|method_gate)_[0-9]+#\1_PID#g' "$r/decks/$sha.sp" | sha256sum | cut -c1-64)
        echo "$kind $s"
    done < "$r/index" | sort -u
}
norm "$a" > /tmp/cmp.a; norm "$b" > /tmp/cmp.b
for kind in build test; do
    na=$(grep -c "^$kind " /tmp/cmp.a); nb=$(grep -c "^$kind " /tmp/cmp.b)
    only_a=$(comm -23 <(grep "^$kind " /tmp/cmp.a) <(grep "^$kind " /tmp/cmp.b) | wc -l)
    only_b=$(comm -13 <(grep "^$kind " /tmp/cmp.a) <(grep "^$kind " /tmp/cmp.b) | wc -l)
    echo "$kind decks: $na before, $nb after; $only_a only before, $only_b only after"
done
echo "sessions run: $(wc -l < "$a/index") before, $(wc -l < "$b/index") after"
echo "cache keys: $(wc -l < "$a/cache_keys") before, $(wc -l < "$b/cache_keys") after, $(comm -3 "$a/cache_keys" "$b/cache_keys" | wc -l) differ"
echo "built files: $(wc -l < "$a/outputs.sha") before, $(wc -l < "$b/outputs.sha") after"
diff <(sed 's#/tmp/[^ ]*##' "$a/outputs.sha") <(sed 's#/tmp/[^ ]*##' "$b/outputs.sha") && echo "built files: byte-identical"
grep -E "^make failed" "$a/make.log" "$b/make.log"
