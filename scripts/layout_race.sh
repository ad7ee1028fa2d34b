#!/usr/bin/env bash
# The study of design review R28, run outside CI: N clones of REPOSITORY (by default this
# checkout's committed HEAD), and ROUNDS times `make layout` in all N at once.
set -uo pipefail

usage() { echo "usage: $0 N ROUNDS [REPOSITORY]" >&2; exit 2; }
[ $# -eq 2 ] || [ $# -eq 3 ] || usage
count=$1
rounds=$2
[[ $count =~ ^[1-9][0-9]*$ ]] || usage
[[ $rounds =~ ^[1-9][0-9]*$ ]] || usage
repository=${3:-$(git -C "$(dirname "$0")" rev-parse --show-toplevel)} || exit 2

# Unset make's variables: each build must be a make of its own, whatever make started this script.
unset MAKEFLAGS MAKELEVEL MFLAGS

# clone the repository
work=$(mktemp -d "${TMPDIR:-/tmp}/layout_race.XXXXXX") || exit 2
trap 'rm -rf "$work"' EXIT
for clone in $(seq 1 "$count"); do
  git clone -q "$repository" "$work/clone$clone" || { echo "layout_race: cannot clone $repository" >&2; exit 2; }
done
echo "layout_race: $count clones of $repository at $(git -C "$work/clone1" rev-parse --short HEAD)"

# builds at once, each round
failed=0
for round in $(seq 1 "$rounds"); do
  pids=()
  for clone in $(seq 1 "$count"); do
    rm -rf "$work/clone$clone/build"
    make --no-print-directory -C "$work/clone$clone" layout >"$work/round$round.clone$clone.log" 2>&1 &
    pids+=($!)
  done

  # wait and report failures
  failed_now=0
  for clone in $(seq 1 "$count"); do
    wait "${pids[clone - 1]}" && continue
    failed_now=$((failed_now + 1))
    log="$work/round$round.clone$clone.log"
    # the build's error line
    line=$(grep -v '^make' "$log" | grep -m 1 -E '[A-Za-z]Error\b')
    [ -n "$line" ] || line=$(tail -n 1 "$log")
    echo "layout_race: round $round clone $clone failed: $line"
  done
  echo "layout_race: round $round: $failed_now of $count failed"
  failed=$((failed + failed_now))
done

echo "layout_race: $failed of $((count * rounds)) failed"
[ "$failed" -eq 0 ]
