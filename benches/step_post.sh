#!/bin/sh
# Step and switch figures
set -e
outputs=i_isrc20,i_isnk20,i_isnk10,i_isnk5,i_isnk2p5
others=i_isrc20,i_isnk10,i_isnk5,i_isnk2p5

# settle to 0.1% after the step up and the step down at 2 us
for mode in 0 1; do
  python3 scripts/settling.py --data "$SIGNOFF_DIR/step_event_$mode.dat" --final "$SIGNOFF_DIR/step_final_$mode.dat" \
    --columns $outputs --band-pct 0.1 --start-time 2e-6 --name settle_us
done

# the other outputs while ISNK20's switch is open (2 us to 7 us) and after it recloses
python3 scripts/excursion.py --data "$SIGNOFF_DIR/step_event_2.dat" --final "$SIGNOFF_DIR/step_final_2.dat" \
  --columns $others --from 2e-6 --to 14e-6 --name switch_excursion_pct
python3 scripts/settling.py --data "$SIGNOFF_DIR/step_event_2.dat" --final "$SIGNOFF_DIR/step_final_2.dat" \
  --columns $outputs --band-pct 0.1 --start-time 7.01e-6 --after 7e-6 --name reclose_settle_us
python3 scripts/settling.py --data "$SIGNOFF_DIR/step_event_2.dat" --final "$SIGNOFF_DIR/step_final_2.dat" \
  --columns $others --band-pct 0.1 --start-time 7.01e-6 --after 7e-6 --name switch_others_settle_us

# the other outputs while ISNK10 is starved (2 us to 12 us) through 1 kOhm (mode 3) or a near short
# (mode 5) and after its pin returns, then the starved pin and VDD from 1 us after the pull-down
starved_others=i_isrc20,i_isnk20,i_isnk5,i_isnk2p5
for case in 3:starve 5:short; do
  mode=${case%%:*}
  name=${case#*:}
  python3 scripts/excursion.py --data "$SIGNOFF_DIR/step_event_$mode.dat" --final "$SIGNOFF_DIR/step_final_$mode.dat" \
    --columns $starved_others --from 2e-6 --to 26e-6 --name ${name}_excursion_pct
  python3 scripts/settling.py --data "$SIGNOFF_DIR/step_event_$mode.dat" --final "$SIGNOFF_DIR/step_final_$mode.dat" \
    --columns $starved_others --band-pct 0.1 --start-time 12.02e-6 --after 12e-6 --name ${name}_settle_us
  python3 scripts/starved_pin.py --data "$SIGNOFF_DIR/step_event_$mode.dat" --pin i_isnk10 --from 3.02e-6 --to 12e-6 \
    --source-name ${name}_source_na --supply-name ${name}_idd_ua
done

# the sunk outputs while ISRC20 is held at VDD and after it returns
sunk=i_isnk20,i_isnk10,i_isnk5,i_isnk2p5
python3 scripts/excursion.py --data "$SIGNOFF_DIR/step_event_4.dat" --final "$SIGNOFF_DIR/step_final_4.dat" \
  --columns $sunk --from 2e-6 --to 26e-6 --name source_overload_excursion_pct
python3 scripts/settling.py --data "$SIGNOFF_DIR/step_event_4.dat" --final "$SIGNOFF_DIR/step_final_4.dat" \
  --columns $sunk --band-pct 0.1 --start-time 12.02e-6 --after 12e-6 --name source_overload_settle_us

# the sunk outputs while ISRC20's switch is open (2 us to 7 us) and after it recloses
python3 scripts/excursion.py --data "$SIGNOFF_DIR/step_event_6.dat" --final "$SIGNOFF_DIR/step_final_6.dat" \
  --columns $sunk --from 2e-6 --to 14e-6 --name source_switch_excursion_pct
python3 scripts/settling.py --data "$SIGNOFF_DIR/step_event_6.dat" --final "$SIGNOFF_DIR/step_final_6.dat" \
  --columns $sunk --band-pct 0.1 --start-time 7.01e-6 --after 7e-6 --name source_switch_settle_us
