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
  # settle after EN returns high at 25 us, then the currents while EN is low
  python3 scripts/settling.py --data "$data" --final "$final" \
    --columns $outputs --band-pct 0.5 --start-time 25.01e-6 --after 25e-6
  python3 scripts/power_down.py --data "$data" --from 15e-6 --to 25e-6
  ;;
reference_late)
  # settle after the reference arrives at 30 us, VDD having ramped without it
  python3 scripts/settling.py --data "$data" --final "$final" \
    --columns $outputs --band-pct 0.5 --start-time 30.01e-6 --after 30e-6
  ;;
reference_gap)
  # settle after the reference returns from its 10 us interruption
  python3 scripts/settling.py --data "$data" --final "$final" \
    --columns $outputs --band-pct 0.5 --start-time 20.01e-6 --after 20e-6
  ;;
*)
  echo "startup_post.sh: no event named '$event'" >&2
  exit 1
  ;;
esac
