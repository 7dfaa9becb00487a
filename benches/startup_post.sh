#!/bin/sh
# Start-up figures
set -e
event=${1:?name the event}
data="$SIGNOFF_DIR/${event}_event.dat"
final="$SIGNOFF_DIR/${event}_final.dat"
outputs=i_isrc20,i_isnk20,i_isnk10,i_isnk5,i_isnk2p5

case $event in
startup)
  # settle after the VDD ramp, timed from VDD reaching 2.7 V less 1 mV
  python3 scripts/settling.py --data "$data" --final "$final" \
    --columns $outputs --band-pct 0.5 --start-column vdd --start-level 2.699
  ;;
enable)
  # settle after EN returns high at 12 us, then the currents from 5 us after EN went low
  python3 scripts/settling.py --data "$data" --final "$final" \
    --columns $outputs --band-pct 0.5 --start-time 12.01e-6 --after 12e-6
  python3 scripts/power_down.py --data "$data" --from 7e-6 --to 12e-6
  ;;
reference_late)
  # settle after the reference arrives at 20 us, VDD having ramped without it
  python3 scripts/settling.py --data "$data" --final "$final" \
    --columns $outputs --band-pct 0.5 --start-time 20.01e-6 --after 20e-6
  ;;
reference_gap)
  # settle after the reference returns from its 10 us interruption
  python3 scripts/settling.py --data "$data" --final "$final" \
    --columns $outputs --band-pct 0.5 --start-time 12.01e-6 --after 12e-6
  ;;
*)
  echo "startup_post.sh: no event named '$event'" >&2
  exit 1
  ;;
esac
