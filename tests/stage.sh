#!/usr/bin/env bash
# Usage: tests/stage.sh NAME COMMAND...
# Runs one stage of the build or tests and prints its wall time and the
# core-minutes (user and system time of every child) it took.
set -uo pipefail

name=$1
shift
times=$(mktemp)
/usr/bin/time -f '%e %U %S' -o "$times" "$@"
status=$?
read -r wall user system < <(tail -n 1 "$times")
rm -f "$times"
printf 'stage %-10s %8.1f s wall %8.2f core-minutes (exit %d)\n' "$name" "$wall" \
    "$(echo "($user + $system) / 60" | bc -l)" "$status"
exit $status
