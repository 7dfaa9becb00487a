# Divider stage 1 loop layout
import sys

import kit
import sink_loop

layout = sink_loop.draw("gd_div1", "G1", series_width=40, series_fingers=4, protection_width=6)
kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/gd_div1.gds")
