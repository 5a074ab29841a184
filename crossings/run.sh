#!/bin/sh
# Crossing corners: each block's shortest bench, two runs at a time (JOBS)
set -u
cd "$(dirname "$0")/.."

config=crossings/crossings.toml
out=build/signoff/crossings
corners="x_ss_cold x_ff_hot_low x_ss_rc_low x_ff_rc_high"
all="clocks boot prefilter loop_prefilter headroom_miller loop_integrator1 headroom_folded loop_integrator2 startup settle response"
benches=${*:-$all}

signoff validate "$config" || exit 2
mkdir -p "$out"

# one run folder a bench and corner
# Each run needs a folder of its own, because signoff empties the folder it writes to.
for bench in $benches; do
  for corner in $corners; do
    echo "$bench $corner"
  done
done | xargs -P "${JOBS:-2}" -L 1 sh -c '
  mkdir -p "$1/$4"
  rm -f "$1/$4/$3.rc"
  date -u "+started %Y-%m-%d %H:%M UTC" > "$1/$4/$3.log"
  signoff sim "$2" "$3" --corner "$4" -j 1 --out "$1/$4/$3" >> "$1/$4/$3.log" 2>&1
  echo $? > "$1/$4/$3.rc"
' sh "$out" "$config"

# table of every bench, run or not
# A miss exits 1 and still writes the table. An unreadable configuration or run folder exits 2 and leaves
# the committed table alone.
${PYTHON:-python3} -m sieve.crossings "$out" "$config" $all > "$out/crossings.rst"
status=$?
if [ $status -le 1 ]; then
  mv "$out/crossings.rst" doc/crossings.rst
fi
exit $status
