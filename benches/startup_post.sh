#!/bin/sh
# Start-up figures
set -e
outputs=i_isrc20,i_isnk20,i_isnk10,i_isnk5,i_isnk2p5

# settle after the VDD ramp, timed from VDD reaching 2.7 V less 1 mV
python3 scripts/settling.py --data "$SIGNOFF_DIR/startup_ramp.dat" --final "$SIGNOFF_DIR/startup_final.dat" \
  --columns $outputs --band-pct 0.5 --start-column vdd --start-level 2.699 --name settle_us

# settle after EN returns high at 25 us
python3 scripts/settling.py --data "$SIGNOFF_DIR/startup_enable.dat" --final "$SIGNOFF_DIR/startup_final.dat" \
  --columns $outputs --band-pct 0.5 --start-time 25.01e-6 --after 25e-6 --name settle_us

# settle after the reference arrives at 30 us, VDD having ramped without it
python3 scripts/settling.py --data "$SIGNOFF_DIR/startup_late.dat" --final "$SIGNOFF_DIR/startup_final.dat" \
  --columns $outputs --band-pct 0.5 --start-time 30.01e-6 --after 30e-6 --name settle_us,reference_late_settle_us

# settle after the reference returns from its 10 us interruption
python3 scripts/settling.py --data "$SIGNOFF_DIR/startup_gap.dat" --final "$SIGNOFF_DIR/startup_final.dat" \
  --columns $outputs --band-pct 0.5 --start-time 20.01e-6 --after 20e-6 --name settle_us,reference_gap_settle_us

# currents while EN is low
python3 scripts/power_down.py --data "$SIGNOFF_DIR/startup_enable.dat" --from 15e-6 --to 25e-6
