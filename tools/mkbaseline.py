#!/usr/bin/env python3
"""Type out the baseline cascode mirror netlist."""
import pathlib
import sys

# NMOS unit: three series devices, as in the equalized array
UNIT_N = "sg13_hv_nmos w=30u l=10u ng=3"
# NMOS cascode, one a unit, at the unit's current density
CASCODE_N = "sg13_hv_nmos w=30u l=2u ng=3"
# PMOS mirror device and cascode, as in the up mirror
UNIT_P = "sg13_hv_pmos w=40u l=4u ng=4"
CASCODE_P = "sg13_hv_pmos w=40u l=1u ng=4"
PMOS_UNITS = 4

OUTPUTS = [("ISNK20", 8), ("ISNK10", 4), ("ISNK5", 2), ("ISNK2P5", 1)]


def nmos_unit(name, drain, gate, source="VSS"):
    return [f"X{name}A {drain} {gate} {name}_1 VSS {UNIT_N}",
            f"X{name}B {name}_1 {gate} {name}_2 VSS {UNIT_N}",
            f"X{name}C {name}_2 {gate} {source} VSS {UNIT_N}"]


def nmos_group(name, count, drain, gate, cascode_gate, pin):
    lines = []
    for index in range(count):
        lines += nmos_unit(f"{name}{index}", drain, gate)
        lines.append(f"X{name}{index}K {pin} {cascode_gate} {drain} VSS {CASCODE_N}")
    return lines


def netlist():
    lines = ["* GUIDOR baseline cascode mirror",
             f"* Typed out by tools/mkbaseline.py; edit that script, not this file.",
             "",
             ".subckt gd_baseline VDD VSS EN IREF ISRC20 ISNK20 ISNK10 ISNK5 ISNK2P5",
             "",
             "* reference: stacked cascode diode over the 8U diode"]
    for index in range(8):
        lines += nmos_unit(f"MR{index}", "VGB", "VGB")
        lines.append(f"XMR{index}K IREF IREF VGB VSS {CASCODE_N}")
    for pin, count in OUTPUTS:
        lines += ["", f"* {pin}: {count}U with its cascode"]
        lines += nmos_group(f"M{pin}", count, f"D{pin}", "VGB", "IREF", pin)
    lines += ["", "* column copy into the stacked PMOS diodes"]
    lines += nmos_group("MCOL", 8, "DCOL", "VGB", "IREF", "PCAS")
    for index in range(PMOS_UNITS):
        lines.append(f"XMPR{index} PREF PREF VDD VDD {UNIT_P}")
        lines.append(f"XMPRK{index} PCAS PCAS PREF VDD {CASCODE_P}")
    lines += ["", "* sourced copy with its cascode"]
    for index in range(PMOS_UNITS):
        lines.append(f"XMPM{index} PDRN PREF VDD VDD {UNIT_P}")
        lines.append(f"XMPMK{index} ISRC20 PCAS PDRN VDD {CASCODE_P}")
    lines += ["", ".ends gd_baseline", ""]
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: mkbaseline.py OUTPUT")
    pathlib.Path(sys.argv[1]).write_text(netlist())
    print(f"mkbaseline: wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
