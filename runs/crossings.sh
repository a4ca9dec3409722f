#!/usr/bin/env bash
# ==============================================================================
# crossings.sh  Every bench at the crossing corners, outside CI
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

# Variant
# abeclamp (default) or abeclamp33, whose files carry the suffix 33
variant=${1:-abeclamp}
suffix=${variant#abeclamp}
config=signoff/$variant.toml
limits=signoff/$variant.limits.toml
crossings=runs/crossings$suffix.corners.toml
for file in "$config" "$limits" "$crossings"; do
    [ -f "$file" ] || { echo "crossings: $file is missing" >&2; exit 1; }
done

# Crossings from the corners file, and those that the sign-off configuration
# already holds as corners of its own
first_names() { sed -n '/^\[\['"$1"'\]\]/{n;s/^name *= *"\(.*\)"/\1/p}' "$2"; }
corners=$( { first_names corner "$crossings"
             first_names corner "$config"; } | paste -sd, -)
benches=$(first_names bench "$config")
scratch=build/crossings$suffix
record=runs/crossings$suffix.txt

# Scratch configuration
# signoff sim takes only a configuration's own corners, so a copy of the
# locked limits gains the crossings under build/. The locked file is never
# touched.
mkdir -p "$scratch"
cat "$limits" "$crossings" > "$scratch/${variant}_crossings.limits.toml"
sed 's#^include *= *"'"$limits"'"#include = "'"$scratch"'/'"$variant"'_crossings.limits.toml"#' \
    "$config" > "$scratch/${variant}_crossings.toml"
grep -q "^include = \"$scratch/" "$scratch/${variant}_crossings.toml" || {
    echo "crossings: the include line of $config was not found" >&2
    exit 1
}

# Record header
commit=$(git rev-parse --short HEAD)
[ -z "$(git status --porcelain -- circuits benches layout signoff)" ] ||
    commit="$commit with uncommitted changes"
{
    echo "Crossings of the $variant benches"
    echo
    echo "Made by:  make crossings VARIANT=$variant (runs/crossings.sh)"
    echo "Date:     $(date -u '+%Y-%m-%d %H:%M UTC')"
    echo "Commit:   $commit"
    echo "Corners:  $corners ($crossings, $config)"
    echo "Benches:  $(echo $benches)"
} > "$record"

# Schematic, then the drawn blocks extracted where the variant has any
views=schematic
grep -q '^layout' "$config" && views="schematic extracted"
status=0
for view in $views; do
    if [ "$view" = schematic ]; then
        flag="--schematic"
        title="every block on its schematic"
    else
        flag=""
        title="detector, BigFET and pad cell extracted"
    fi
    command="signoff sim $scratch/${variant}_crossings.toml $(echo $benches) --corner $corners --samples 0 -j 6 $flag --out $scratch/$view"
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
