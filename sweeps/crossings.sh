#!/usr/bin/env bash
# each block's shortest bench once at every crossing of sweeps/crossings.toml
set -uo pipefail
cd "$(dirname "$0")/.."

corners=fast_hot_low,slow_cold_high,slow_low_passives,fast_high_passives,sf_low,fs_low
mkdir -p build/crossings
status=0
for bench in dc stability load_step psrr power ea_block pgood_block bias_start; do
  log=build/crossings/$bench.log
  echo "signoff sim sweeps/crossings.toml $bench --corner $corners --samples 0 -j ${JOBS:-4}" > "$log"
  signoff sim sweeps/crossings.toml "$bench" --corner "$corners" --samples 0 -j "${JOBS:-4}" \
    --out "build/crossings/$bench" >> "$log" 2>&1 || status=1
  grep -E "^($bench |row )" "$log" || { echo "$bench: no figures, see $log"; status=1; }
done
exit "$status"
