#!/usr/bin/env bash
# Usage: tests/probe.sh PATCH CHECKS
# Applies PATCH to a copy of the work tree, builds the sc8t cells there and
# runs the given signoff checks on them. Prints signoff's verdict lines.
set -euo pipefail

patch_file=$(realpath "$1")
checks=$2
name=$(basename "$patch_file" .patch)
root=$(git rev-parse --show-toplevel)
copy=$root/build/probe/$name

rm -rf "$copy"
mkdir -p "$copy"
cd "$root"
git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$copy"
cd "$copy"
patch -p1 --quiet < "$patch_file"
make -s sc8t
signoff run signoff/whisk_sc8t.toml --only "$checks" -v
