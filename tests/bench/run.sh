#!/usr/bin/env bash
# Measurement test decks against their known answers
set -u

build=${1:-build}
root=$(pwd)
misses=tests/bench/misses
out="$build/bench-test"
mkdir -p "$out"

# listed misses: deck, case and reason on each line
declare -A listed
if [ -f "$misses" ]; then
  while read -r deck name reason; do
    [ -z "$deck" ] || [ "${deck:0:1}" = "#" ] && continue
    listed["$deck $name"]=0
  done < "$misses"
fi

passed=0
failed=0
unlisted=0
for path in tests/bench/*.sp; do
  deck=$(basename "$path" .sp)
  run="$out/$deck"
  rm -rf "$run"
  mkdir -p "$run"
  # setcs keeps the path's case, which set would fold
  printf 'setcs sourcepath = ( $sourcepath %s )\nset num_threads=1\n' "$root" > "$run/.spiceinit"
  (cd "$run" && ngspice -b "$root/$path" > run.log 2>&1)
  status=$?

  lines=$(grep -E '^case [A-Za-z0-9_]+: (pass$|fail \(.*\)$)' "$run/run.log")
  if [ -z "$lines" ]; then
    echo "deck $deck: no case line (exit $status), see $run/run.log"
    failed=$((failed + 1))
    unlisted=$((unlisted + 1))
    continue
  fi
  while read -r line; do
    name=${line#case }
    name=${name%%:*}
    if [ "${line##*: }" = "pass" ]; then
      passed=$((passed + 1))
      if [ -n "${listed["$deck $name"]+set}" ]; then
        echo "$deck $name: passes but is listed as a miss"
        listed["$deck $name"]=1
        unlisted=$((unlisted + 1))
      fi
    else
      failed=$((failed + 1))
      if [ -n "${listed["$deck $name"]+set}" ]; then
        echo "$deck ${line#case } (listed miss)"
        listed["$deck $name"]=1
      else
        echo "$deck ${line#case }"
        unlisted=$((unlisted + 1))
      fi
    fi
  done <<< "$lines"
  if [ "$status" -ne 0 ]; then
    echo "deck $deck: ngspice exit $status, see $run/run.log"
    failed=$((failed + 1))
    unlisted=$((unlisted + 1))
  fi
done

for key in "${!listed[@]}"; do
  if [ "${listed[$key]}" = 0 ]; then
    echo "$key: listed as a miss but no such case ran"
    unlisted=$((unlisted + 1))
  fi
done

echo "$passed passed, $failed failed"
[ "$unlisted" -eq 0 ]
