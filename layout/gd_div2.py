# Divider stage 2 loop layout
import sys

import kit
import sink_loop

layout = sink_loop.draw("gd_div2", "G2", series_width=20, series_fingers=2, protection_width=3)
kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/gd_div2.gds")
