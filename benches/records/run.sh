#!/usr/bin/env bash
# Runs kept outside CI. Each run gets its own copy of the tree under build/records/SET, so that
# signoff's run folders never collide, and prints its figures to build/records/SET/NAME.log.
set -u
cd "$(dirname "$0")/../.."
out=build/records/${1:-all}
mkdir -p "$out"

run() {
  local name=$1 config=$2 bench=$3 corner=$4
  shift 4
  local copy="$out/$name"
  rm -rf "$copy"
  mkdir -p "$copy"
  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C "$copy"
  [ -d build/gds ] && mkdir -p "$copy/build" && cp -r build/gds "$copy/build/"
  # the device check follows the copy's own cells
  (cd "$copy" && python3 benches/device_voltage.py --out build > /dev/null) || { echo "$name: exit 1" >> "$out/status.txt"; return; }
  (cd "$copy" && signoff sim "$config" "$bench" --corner "$corner" --samples 0 "$@") > "$out/$name.log" 2>&1
  echo "$name: exit $?" >> "$out/status.txt"
}

: > "$out/status.txt"
records=benches/records/records.toml
towdrive=signoff/towdrive.toml
case "${1:-all}" in
  crossings)
    run low_slow_hot $towdrive failsafe_low slow_cold --at temp=85 &
    run low_fast_cold $towdrive failsafe_low fast_hot --at temp=-40 &
    run high_slow_hot $towdrive failsafe_high slow_cold --at temp=85 &
    run high_fast_cold $towdrive failsafe_high fast_hot --at temp=-40 &
    run switching_slow_hot $towdrive switching slow_cold --at temp=85 &
    run switching_fast_cold $towdrive switching fast_hot --at temp=-40 &
    ;;
  sequences)
    run vh_first_low $records sequence2 typical &
    run vh_first_high $records sequence2 typical --at in_before=1 &
    run vs_first_low $records sequence2 typical --at vs_on=45u --at vh_on=65u &
    run vs_first_high $records sequence2 typical --at in_before=1 --at vs_on=45u --at vh_on=65u &
    wait
    run vs_slow_low $records sequence2 typical --at vh_share=1 --at vs_edge=300u --at vs_on=400u &
    run vh_slow_high $records sequence2 typical --at in_before=1 --at vs_share=1 --at vh_edge=300u --at vh_on=400u &
    run vs_sag_low $records sequence2 typical --at vh_share=1 --at vs_share=0.5 --at vs_on=45u &
    run vh_sag_high $records sequence2 typical --at in_before=1 --at vs_share=1 --at vh_share=0.6 --at vh_on=45u &
    ;;
  all)
    run vbat_drop $records vbat_drop fast_hot &
    run slow_rise $records slow_rise slow_cold &
    ;;
  *)
    echo "usage: $0 [crossings|sequences|all]" >&2
    exit 2
    ;;
esac
wait
cat "$out/status.txt"
! grep -qv ": exit 0$" "$out/status.txt"
