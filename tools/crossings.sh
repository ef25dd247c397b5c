#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-build/crossings}")
shift $(($# > 0))
benches=${*:-switch_supply shifters endpoints loop settling startup comparator noise trim_mid}
crossings="slow_high fast_low slow_fast_passives fast_slow_passives"
config=signoff/venbia.toml
jobs=3

declare -A figures=(
  [switch_supply]="vdd_release_v vddh_release_v"
  [shifters]="failures delay_ns"
  [endpoints]="zero_error_mv full_error_mv"
  [loop]="pm_deg"
  [settling]="settle_us charge_pc:3"
  [startup]="startup_us peak_reference_ma out_error_lsb"
  [comparator]="offset_mv"
  [noise]="noise_uv:3 fine_noise_uv:3"
  [trim_mid]="error_lsb"
)
sampled=" shifters comparator trim_mid "
number='[-+]?[0-9.]+([eE][-+]?[0-9]+)?'
errors='^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|Timestep too small|Unable to open input file|^ngspice exit code'

cd "$root" || exit 1
make -s rtl || exit 1
[ -f build/layout/ladder.gds ] || make -s layout || exit 1
mkdir -p "$out" || exit 1
git rev-parse --short HEAD > "$out/commit.txt"
date -u +%FT%TZ > "$out/started.txt"

# SIGNOFF RUNS
# Rows with mismatch samples get two of them and every other bench runs nominal
# devices only, so the switch supply does not repeat its 20-sample row here.
simulate() {
  local name=$1 corner=$2 vdd=$3 vddh=$4 nominal="" mismatch="" bench
  for bench in $benches; do
    if [[ $sampled == *" $bench "* ]]; then mismatch+=" $bench"; else nominal+=" $bench"; fi
  done
  mkdir -p "$out/$name"
  if [ -n "$nominal" ]; then
    signoff sim $config $nominal --corner "$corner" --at vdd="$vdd" --at vddh="$vddh" \
      --samples 0 --out "$out/$name/nominal" -j $jobs > "$out/$name/nominal.log" 2>&1
  fi
  if [ -n "$mismatch" ]; then
    signoff sim $config $mismatch --corner "$corner" --at vdd="$vdd" --at vddh="$vddh" \
      --samples 2 --out "$out/$name/sampled" -j $jobs > "$out/$name/sampled.log" 2>&1
  fi
}

# PASSIVES SWAPPED
# signoff sim ties the res and cap corner to the process corner, so each run
# folder is copied and its deck rerun with the other rppd and MIM sections.
swap() {
  local base=$out/$1 name=$2 from to part
  for from in "$base"/*/spec/*/*/; do
    [ -f "$from/run.sp" ] || continue
    from=${from%/}
    to=$out/$name/${from#"$base"/}
    part=${to%%/spec/*}
    mkdir -p "$(dirname "$to")"
    [ -d "$part/spice" ] || cp -a "${from%%/spec/*}/spice" "$part/"
    rm -rf "$to"
    mkdir "$to"
    find "$from" -maxdepth 1 \( -name run.sp -o -name cells.spice -o -name 'cosim*' \) -exec cp -a {} "$to"/ \;
    sed -i -E -e '/cornerRES\.lib|cornerCAP\.lib/{s/_wcs/_swap/;s/_bcs/_wcs/;s/_swap/_bcs/}' \
      -e "s#$from#$to#g" "$to/run.sp"
    echo "cd $to && SPICE_USERINIT_DIR=$part/spice ngspice -b run.sp" > "$to/run.log.cmd"
    while [ "$(jobs -rp | wc -l)" -ge $jobs ]; do wait -n; done
    (
      cd "$to" || exit 1
      SPICE_USERINIT_DIR=$part/spice PDK=ihp-sg13g2 stdbuf -oL ngspice -b run.sp > run.log 2>&1 \
        || echo "ngspice exit code $?" >> run.log
    ) &
  done
  wait
}

# SHEET VALUES
# A 10-square rppd and a 20 um MIM square under the model lines of one deck
# of each crossing show which sections its runs loaded.
sections() {
  local name deck part
  for name in $crossings; do
    deck=$(ls "$out/$name"/*/spec/*/*/run.sp 2>/dev/null | head -n 1)
    [ -n "$deck" ] || continue
    part=${deck%%/spec/*}
    {
      echo "Sheet values of the loaded sections"
      grep -E '^\.(lib|temp)' "$deck"
      echo "Vr r 0 1"
      echo "Xr r 0 0 rppd w=2u l=20u b=0"
      echo "Vc c 0 dc 0 ac 1"
      echo "Xc c 0 cap_cmim w=20u l=20u"
      echo ".control"
      echo "op"
      echo "let rppd_ohm = -1/i(vr)"
      echo "print rppd_ohm"
      echo "ac lin 1 1meg 1meg"
      echo "let cmim_ff = 1e15*abs(i(vc))/(2*pi*1e6)"
      echo "print cmim_ff"
      echo ".endc"
      echo ".end"
    } > "$out/$name/sections.sp"
    echo "$name: $(grep -oE '(res|cap)_[a-z_]+$' "$deck" | paste -sd' ')" \
      "$(cd "$out/$name" && SPICE_USERINIT_DIR=$part/spice ngspice -b sections.sp 2>&1 \
        | grep -E '^(rppd_ohm|cmim_ff) =' | paste -sd' ')"
  done
}

# FIGURES
# A run fails here only when ngspice stopped or a figure was not printed. The
# limits are judged in the sign-off tables, not here.
collect() {
  local name bench log item figure count found line failed=0
  for name in $crossings; do
    for bench in $benches; do
      found=$(ls "$out/$name"/*/spec/"$bench"/*/run.log 2>/dev/null | wc -l)
      if [ "$found" -eq 0 ]; then
        echo "FAILED $name $bench: no run"
        failed=1
      fi
      for log in "$out/$name"/*/spec/"$bench"/*/run.log; do
        [ -f "$log" ] || continue
        line=${log#"$out"/}:
        if grep -vi 'error: measure' "$log" | grep -qE "$errors"; then
          echo "FAILED ${log#"$out"/}: $(grep -vi 'error: measure' "$log" | grep -m 1 -E "$errors")"
          failed=1
        fi
        for item in ${figures[$bench]}; do
          figure=${item%%:*}
          count=1
          [[ $item == *:* ]] && count=${item##*:}
          found=$(grep -cE "^$figure = $number\s*$" "$log")
          line+=" $(grep -E "^$figure = $number\s*$" "$log" | awk '{print $1 "=" $3}' | paste -sd' ')"
          if [ "$found" -lt "$count" ]; then
            echo "FAILED ${log#"$out"/}: $figure printed $found of $count times"
            failed=1
          fi
        done
        echo "$line"
      done
    done
  done
  return $failed
}

# CROSSINGS
simulate slow_high slow 1.32 3.6
simulate fast_low fast 1.08 3.0
simulate slow_base slow 1.08 3.0
simulate fast_base fast 1.32 3.6
swap slow_base slow_fast_passives
swap fast_base fast_slow_passives

sections | tee "$out/sections.txt"
collect > "$out/figures.txt"
status=$?
cat "$out/figures.txt"
exit $status
