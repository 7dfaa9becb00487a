#!/bin/sh
# Step, switch, starve and overload figures
set -e
event=${1:?name the event}
data="$SIGNOFF_DIR/${event}_event.dat"
final="$SIGNOFF_DIR/${event}_final.dat"
outputs=i_isrc20,i_isnk20,i_isnk10,i_isnk5,i_isnk2p5
others=i_isrc20,i_isnk10,i_isnk5,i_isnk2p5
starved_others=i_isrc20,i_isnk20,i_isnk5,i_isnk2p5
sunk=i_isnk20,i_isnk10,i_isnk5,i_isnk2p5

case $event in
step)
  # settle to 0.1% after the step up (mode 0) and the step down (mode 1) at 2 us
  for mode in 0 1; do
    python3 scripts/settling.py --data "$SIGNOFF_DIR/step_event_$mode.dat" --final "$SIGNOFF_DIR/step_final_$mode.dat" \
      --columns $outputs --band-pct 0.1 --start-time 2e-6 --name settle_us
  done
  ;;
sink_switch)
  # the other outputs while ISNK20's switch is open (2 us to 7 us) and after it recloses
  python3 scripts/excursion.py --data "$data" --final "$final" \
    --columns $others --from 2e-6 --to 14e-6 --name switch_excursion_pct
  python3 scripts/settling.py --data "$data" --final "$final" \
    --columns $outputs --band-pct 0.1 --start-time 7.01e-6 --after 7e-6 --name reclose_settle_us
  python3 scripts/settling.py --data "$data" --final "$final" \
    --columns $others --band-pct 0.1 --start-time 7.01e-6 --after 7e-6 --name switch_others_settle_us
  ;;
starve|short)
  # the other outputs while ISNK10 is starved (2 us to 12 us) and after its pin returns, then the
  # starved pin and VDD from 1 us after the pull-down
  python3 scripts/excursion.py --data "$data" --final "$final" \
    --columns $starved_others --from 2e-6 --to 26e-6 --name ${event}_excursion_pct
  python3 scripts/settling.py --data "$data" --final "$final" \
    --columns $starved_others --band-pct 0.1 --start-time 12.02e-6 --after 12e-6 --name ${event}_settle_us
  python3 scripts/starved_pin.py --data "$data" --pin i_isnk10 --from 3.02e-6 --to 12e-6 \
    --source-name ${event}_source_na --supply-name ${event}_idd_ua
  ;;
overload)
  # the sunk outputs while ISRC20 is held at VDD (2 us to 12 us) and after it returns
  python3 scripts/excursion.py --data "$data" --final "$final" \
    --columns $sunk --from 2e-6 --to 26e-6 --name source_overload_excursion_pct
  python3 scripts/settling.py --data "$data" --final "$final" \
    --columns $sunk --band-pct 0.1 --start-time 12.02e-6 --after 12e-6 --name source_overload_settle_us
  ;;
source_switch)
  # the sunk outputs while ISRC20's switch is open (2 us to 7 us) and after it recloses
  python3 scripts/excursion.py --data "$data" --final "$final" \
    --columns $sunk --from 2e-6 --to 14e-6 --name source_switch_excursion_pct
  python3 scripts/settling.py --data "$data" --final "$final" \
    --columns $sunk --band-pct 0.1 --start-time 7.01e-6 --after 7e-6 --name source_switch_settle_us
  ;;
*)
  echo "step_post.sh: no event named '$event'" >&2
  exit 1
  ;;
esac
