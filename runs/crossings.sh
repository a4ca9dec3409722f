#!/usr/bin/env bash
# ==============================================================================
# crossings.sh  Every bench at the crossing corners, outside CI
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

# Crossings from the corners file, and those that the sign-off configuration
# already holds as corners of its own
first_names() { sed -n '/^\[\['"$1"'\]\]/{n;s/^name *= *"\(.*\)"/\1/p}' "$2"; }
corners=$( { first_names corner runs/crossings.corners.toml
             first_names corner signoff/abeclamp.toml; } | paste -sd, -)
benches=$(first_names bench signoff/abeclamp.toml)
scratch=build/crossings
record=runs/crossings.txt

# Scratch configuration
# signoff sim takes only a configuration's own corners, so a copy of the
# locked limits gains the crossings under build/. The locked file is never
# touched.
mkdir -p "$scratch"
cat signoff/abeclamp.limits.toml runs/crossings.corners.toml \
    > "$scratch/abeclamp_crossings.limits.toml"
sed 's#^include *= *"signoff/abeclamp.limits.toml"#include = "'"$scratch"'/abeclamp_crossings.limits.toml"#' \
    signoff/abeclamp.toml > "$scratch/abeclamp_crossings.toml"
grep -q "^include = \"$scratch/" "$scratch/abeclamp_crossings.toml" || {
    echo "crossings: the include line of signoff/abeclamp.toml was not found" >&2
    exit 1
}

# Record header
commit=$(git rev-parse --short HEAD)
[ -z "$(git status --porcelain -- circuits benches layout signoff)" ] ||
    commit="$commit with uncommitted changes"
{
    echo "Crossings of the abeclamp benches"
    echo
    echo "Made by:  make crossings (runs/crossings.sh)"
    echo "Date:     $(date -u '+%Y-%m-%d %H:%M UTC')"
    echo "Commit:   $commit"
    echo "Corners:  $corners (runs/crossings.corners.toml, signoff/abeclamp.toml)"
    echo "Benches:  $(echo $benches)"
} > "$record"

# Schematic, then the drawn blocks extracted
status=0
for view in schematic extracted; do
    if [ "$view" = schematic ]; then
        flag="--schematic"
        title="every block on its schematic"
    else
        flag=""
        title="detector, BigFET and pad cell extracted"
    fi
    command="signoff sim $scratch/abeclamp_crossings.toml $(echo $benches) --corner $corners --samples 0 -j 6 $flag --out $scratch/$view"
    {
        echo
        echo "== $view: $title"
        echo "\$ $command"
    } >> "$record"
    $command >> "$record" 2>&1
    code=$?
    echo "exit status $code" >> "$record"
    [ $code -eq 0 ] || status=1
done

echo "crossings: written to $record"
exit $status
