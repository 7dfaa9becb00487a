# Down-sink loop layout
import sys

import kit
import sink_loop

layout = sink_loop.draw("gd_down", "GDN", series_width=80, series_fingers=8, protection_width=12)
kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/gd_down.gds")
