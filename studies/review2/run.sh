#!/usr/bin/env bash
# Review 2 study runner
set -euo pipefail
cd "$(dirname "$0")"

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2

decks="tank_case1 tank_case2 tank_case3 tank_switch_ss pair_ss pair_tt pair_ff
  vco_band_change vco_band_on vco_band_on_3m8 vco_band_on_seeded
  vco_fix_band_change vco_fix_band_on vco_fix_band_on_3m8"

# copy the PDK ngspice setup and hold ngspice to one thread
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" .spiceinit
echo "set num_threads=1" >> .spiceinit

mkdir -p logs
: > logs/results.txt

# run each deck and keep its name = number lines
for deck in $decks; do
  echo "running $deck"
  start=$(date +%s.%N)
  ngspice -b "$deck.sp" > "logs/$deck.log" 2>&1
  stop=$(date +%s.%N)
  seconds=$(echo "$stop - $start" | bc)
  grep -E '^[A-Za-z0-9_.]+ = ' "logs/$deck.log" >> logs/results.txt || true
  printf '%s_run_time_s = %.2f\n' "$deck" "$seconds" | tee -a logs/results.txt
  errors=$(grep -c -i 'error' "logs/$deck.log" || true)
  if [ "$errors" -gt 0 ]; then
    echo "$deck logged $errors error lines, see logs/$deck.log" >&2
    exit 1
  fi
done

# compute hand figures
echo "running hand.py"
python3 hand.py | tee logs/hand.txt

# remove any waveform files
rm -f ./*.raw
echo "done, results in logs/results.txt and logs/hand.txt"
