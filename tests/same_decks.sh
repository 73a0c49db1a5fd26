#!/usr/bin/env bash
# Records every ngspice deck that a clean `make check` and `make` of spec/ci.spec run from one
# commit, the session cache keys and the built files: tests/same_decks.sh REPO COMMIT OUT
# (JOBS=N for make -j N). Compare two records with tests/compare_decks.sh.
set -euo pipefail
repo=$1; commit=$2; out=$(realpath -m "$3")
work=$(mktemp -d)
git clone -q "$repo" "$work/p"
cd "$work/p"
git checkout -q "$commit"
root=$PWD
real=$(command -v ngspice)
mkdir -p "$out/decks" "$work/bin"
cat > "$work/bin/ngspice" <<WRAP
#!/bin/sh
if [ "\$1" = "-b" ]; then
    sed -e "s|$root|@ROOT@|g" -e "s|/tmp/[A-Za-z0-9._-]*|@TMP@|g" "\$2" > "$out/decks/.t.\$\$"
    sha=\$(sha256sum < "$out/decks/.t.\$\$" | cut -c1-64)
    mv "$out/decks/.t.\$\$" "$out/decks/\$sha.sp"
    echo "\$sha \$(pwd | sed -e "s|$root|@ROOT@|")" >> "$out/index"
fi
exec $real "\$@"
WRAP
chmod +x "$work/bin/ngspice"
export PATH="$work/bin:$PATH" CI=true TMPDIR=/tmp BICORNER_JOBS=2
# an empty cache, so that every session runs through the wrapper
export BICORNER_CACHE="$work/cache"
{ make -j"${JOBS:-8}" check && make -j"${JOBS:-8}"; } > "$out/make.log" 2>&1 || echo "make failed" >> "$out/make.log"
{ ls "$work/cache"; ls build/cache 2>/dev/null || true; } | grep -v "^\.tmp" | sort -u > "$out/cache_keys"
( cd build/ci && for f in $(find lib corners -type f \( -name "*.lib" -o -name "*.misses" -o -name "*.spice" \) | sort); do echo "$(sed "s|$root|@ROOT@|g" "$f" | sha256sum | cut -c1-64)  $f"; done ) > "$out/outputs.sha"
ls "$out/decks" | sort > "$out/deck_shas"
echo "$work" > "$out/workdir"
