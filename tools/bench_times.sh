#!/bin/sh
# CPU time of each bench of the converter's configuration at the three corners, with the
# samples that its rows ask for, from /usr/bin/time around signoff sim. Up to JOBS benches run
# at once, each in its own folder under build/times; the table is build/times/table.md.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=build/times
jobs=${JOBS:-4}
rm -rf "$out"
mkdir -p "$out"

benches=${BENCHES:-$(python3 -c '
import tomllib
with open("signoff/harvester.toml", "rb") as handle:
    benches = tomllib.load(handle)["bench"]
print(" ".join(bench["name"] + (":tt" if "no_corners" in bench else ":tt,slow_cold,fast_hot") for bench in benches))
')}
[ -n "$benches" ] || { echo "no benches in signoff/harvester.toml"; exit 1; }

# a bench without corners runs once, as in signoff run
for bench in $benches; do
  echo "$bench"
done | xargs -P "$jobs" -I ITEM sh -c '
  name=${1%%:*}
  corners=${1#*:}
  /usr/bin/time -f "%U %S" -o "$2/$name.time" \
    signoff sim signoff/harvester.toml "$name" --corner "$corners" --out "$2/$name" \
    > "$2/$name.log" 2>&1 || echo "$name failed, see $2/$name.log"' sh ITEM "$out"

status=0
{
  echo "| bench | CPU (s) |"
  echo "|---|---|"
  for item in $benches; do
    bench=${item%%:*}
    if [ -s "$out/$bench.time" ]; then
      tail -1 "$out/$bench.time" | awk -v name="$bench" '{ printf "| %s | %.0f |\n", name, $1 + $2 }'
    else
      echo "| $bench | no time |"
      status=1
    fi
  done
} > "$out/table.md"
cat "$out/table.md"
exit $status
