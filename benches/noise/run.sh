#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${NOISE_DIR:-$(mktemp -d)}
mkdir -p "$work"
status=0

# corner, process, resistors and capacitors, vdd, temperature
corners="tt tt nom 1.8 27
slow_cold ss high 1.6 0
fast_hot ff low 1.95 70"

# the kit's .lib sections keep nominal resistors and capacitors, so the corners are written out
models() {
  kit=$PDK_ROOT/sky130A/libs.tech/combined
  echo ".param MC_MM_SWITCH=0"
  echo ".param MC_PR_SWITCH=0"
  echo ".param corner_factor=1"
  echo ".param process_mc_factor=1"
  echo ".param mismatch_factor=1"
  for file in parameters_fet_$1 parameters_res_$2 parameters_cap_$2 models_global models_fet models_bjt \
              models_diodes models_resistors models_capacitors; do
    echo ".include $kit/continuous/$file.spice"
  done
  rescap=res_$2__cap_$2
  [ "$2" = nom ] && rescap=res_typical__cap_typical
  echo ".include $kit/corners/$1.spice"
  echo ".include $kit/corners/$1/specialized_cells.spice"
  echo ".include $kit/rescap/$rescap.spice"
  echo ".include $kit/rescap/${rescap}__lin.spice"
}

run_corner() {
  deck=$1
  corner=$2
  process=$3
  rescap=$4
  vdd=$5
  temp=$6
  shift 6
  copy="$work/${deck}_$corner.sp"
  log="$work/${deck}_$corner.log"
  models "$process" "$rescap" > "$work/models_$corner.spice" || return 1
  sed -e "/sky130.lib.spice tt\$/{r $work/models_$corner.spice" -e "d}" \
      -e "s|^\.param vdd=1\.8\$|.param vdd=$vdd|" \
      -e "s|^\.temp 27\$|.temp $temp|" \
      -e "s|\.\./\.\./circuits/|$root/circuits/|" \
      "$root/benches/noise/$deck.sp" > "$copy" || return 1
  if ! grep -q "parameters_fet_$process.spice\$" "$copy" || ! grep -q "^\.param vdd=$vdd\$" "$copy" ||
     ! grep -q "^\.temp $temp\$" "$copy"; then
    echo "$deck $corner: corner lines not replaced" >&2
    return 1
  fi

  # ngspice runs in the work folder, because the kit's models write bsim4v5.out where they run
  (cd "$work" && /usr/bin/time -f "%U %S" -o "$log.time" ngspice -b "$copy" > "$log" 2>&1)
  code=$?
  cpu=$(tail -1 "$log.time" | awk 'NF == 2 {printf "%.1f", $1 + $2}')
  echo "$corner $deck cpu_s = ${cpu:-unknown}"
  failed=0
  if [ $code -ne 0 ]; then
    echo "$deck $corner: ngspice exit $code, see $log" >&2
    failed=1
  fi
  if grep -q '^error:' "$log"; then
    grep '^error:' "$log" | sed "s|^|$deck $corner: |" >&2
    failed=1
  fi

  # trip points may take either sign, every other figure must be positive
  for name in "$@"; do
    line=$(grep -E "^$name = -?[0-9.]+([eE][-+]?[0-9]+)?\$" "$log" | tail -1)
    if [ -z "$line" ]; then
      echo "$deck $corner: no $name" >&2
      failed=1
    elif [ "${name#trip}" = "$name" ] && ! echo "$line" | awk '{exit !($3 > 0)}'; then
      echo "$deck $corner: $name is not positive" >&2
      failed=1
    else
      echo "$corner $deck $line"
    fi
  done
  return $failed
}

run() {
  deck=$1
  shift
  echo "$corners" | {
    bad=0
    while read -r corner process rescap vdd temp; do
      run_corner "$deck" "$corner" "$process" "$rescap" "$vdd" "$temp" "$@" || bad=1
    done
    exit $bad
  }
}

run hysteretic_noise trip_above_vref_mv rise_delay_us bandwidth_khz density_1khz_nv density_1mhz_nv rms_uv thermal_hand_nv || status=1
run zcd_noise trip_mv bandwidth_mhz density_1khz_nv density_1mhz_nv rms_uv rms_shaped_uv thermal_hand_nv || status=1
echo "logs in $work"
exit $status
