#!/usr/bin/env bash
# Usage: tests/checkout.sh record STATE
#        tests/checkout.sh check STATE COMMAND...
# record writes every changed and untracked file of the git checkout, with a
# hash of its content, to STATE. check runs COMMAND at the top of the
# checkout and fails if the checkout then differs from STATE in any file.
set -uo pipefail

header="whisk checkout state"

fail() {
    echo "checkout: $*" >&2
    exit 1
}

# Every entry of git status, untracked and deleted files included, as
# CODE TAB HASH TAB PATH
state() {
    local listing entry code path hash
    listing=$(mktemp)
    if ! git status --porcelain=v1 -z --untracked-files=all --no-renames > "$listing"; then
        rm -f "$listing"
        fail "git status failed"
    fi
    echo "$header"
    while IFS= read -r -d '' entry; do
        code=${entry:0:2}
        path=${entry:3}
        if [ -d "$path" ] && [ ! -L "$path" ]; then
            hash=directory
        elif [ -e "$path" ] || [ -L "$path" ]; then
            hash=$(git hash-object --no-filters -- "$path") || { rm -f "$listing"; fail "cannot hash $path"; }
        else
            hash=deleted
        fi
        printf '%s\t%s\t%q\n' "$code" "$hash" "$path"
    done < "$listing"
    rm -f "$listing"
}

# Reads a state into the named associative array, path to CODE TAB HASH
load() {
    local file=$1
    local -n entries=$2
    local line number=0 code hash path
    [ -f "$file" ] || fail "$file: no such file (run tests/checkout.sh record first)"
    while IFS= read -r line || [ -n "$line" ]; do
        number=$((number + 1))
        if [ "$number" -eq 1 ]; then
            [ "$line" = "$header" ] || fail "$file:1: not a checkout state"
            continue
        fi
        if [[ ! $line =~ ^([\ MTADRCU?!]{2})$'\t'([0-9a-f]{40,64}|directory|deleted)$'\t'(.+)$ ]]; then
            fail "$file:$number: cannot read \"$line\""
        fi
        code=${BASH_REMATCH[1]}
        hash=${BASH_REMATCH[2]}
        path=${BASH_REMATCH[3]}
        entries[$path]="$code"$'\t'"$hash"
    done < "$file"
    [ "$number" -ge 1 ] || fail "$file: empty"
}

describe() {
    case "$1" in
        '??') echo "untracked" ;;
        ' M'|'M '|'MM'|'AM') echo "modified" ;;
        ' D'|'D '|'AD') echo "deleted" ;;
        ' T'|'T ') echo "type changed" ;;
        'A ') echo "added" ;;
        *) echo "status '$1'" ;;
    esac
}

[ $# -ge 2 ] || fail "usage: tests/checkout.sh record STATE | check STATE COMMAND..."
command=$1
file=$(realpath -m -- "$2")
shift 2

command -v git > /dev/null || fail "git is not on PATH"
top=$(git rev-parse --show-toplevel 2> /dev/null) || fail "$PWD is not in a git work tree"
cd "$top" || fail "cannot enter $top"

case "$command" in
record)
    [ $# -eq 0 ] || fail "record takes no command"
    mkdir -p "$(dirname "$file")"
    current=$(state) || exit 1
    printf '%s\n' "$current" > "$file"
    ;;
check)
    [ $# -ge 1 ] || fail "check needs a command"
    declare -A before=() after=()
    load "$file" before
    "$@"
    status=$?
    now=$(mktemp)
    state > "$now" || { rm -f "$now"; exit 1; }
    load "$now" after
    rm -f "$now"

    # CHANGES
    changes=()
    for path in "${!after[@]}"; do
        if [ -z "${before[$path]+set}" ]; then
            changes+=("$path $(describe "${after[$path]%%$'\t'*}")")
        elif [ "${before[$path]}" != "${after[$path]}" ]; then
            changes+=("$path $(describe "${after[$path]%%$'\t'*}"), changed again")
        fi
    done
    for path in "${!before[@]}"; do
        if [ -z "${after[$path]+set}" ]; then
            changes+=("$path back to its committed state")
        fi
    done

    if [ "$status" -ne 0 ]; then
        echo "checkout: $* exited with $status" >&2
    fi
    if [ ${#changes[@]} -gt 0 ]; then
        echo "checkout: $* changed the checkout:" >&2
        printf '%s\n' "${changes[@]}" | sort | sed 's/^/    /' >&2
        exit 1
    fi
    [ "$status" -eq 0 ] || exit 1
    echo "checkout: $* left the checkout as it was (${#after[@]} changed or untracked files before and after)"
    ;;
*)
    fail "unknown command $command"
    ;;
esac
