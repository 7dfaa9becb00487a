# Divider stage 3 loop layout
import sys

import kit
import sink_loop

layout = sink_loop.draw("gd_div3", "G3", series_width=10, series_fingers=1, protection_width=1.5,
                        capacitor_width=94.8)
kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/gd_div3.gds")
