# GUIDOR

GUIDOR is a precision binary current distributor for a mixed-signal microcontroller on IHP SG13G2. It takes one 20 uA reference current and gives one sourced 20 uA copy and sunk copies of 20, 10, 5 and 2.5 uA, each with a systematic ratio error of at most 0.05% over its compliance window, a supply of 2.7 V to 3.6 V and a temperature of -40 C to 125 C. It has no trim.

Ordinary and cascode mirrors follow their drain voltage through channel-length modulation, and their sourced and sunk copies err differently. GUIDOR removes that error by floating-drain equalization. A single-stage loop amplifier holds the drain of each mirror device at the VGS of its diode-connected reference, acting through a series output device, so that every mirror device works at exactly its reference's VDS. The reference current lands on MNR, a diode of eight identical units, and every sunk copy is a group of the same unit on MNR's gate (8, 4, 2 and 1 units), so each ratio is a count of identical devices. The technique follows Secareanu and Friedman, "A High Precision CMOS Current Mirror / Divider" (Section II).

Every device is an sg13_hv MOSFET and every compensation capacitor a cap_cmim. The datasheet is `doc/datasheet.md`.

## Block diagram

```
   VDD ─────────────┬───────────────────────────────────────────────┐
                    │ gd_up                                         │ gd_ref
              MPR ──┴── MPM          MD held at VCOL by A_up        │ bias VBN VBP VCN VCP
           (diode) │     │                                          │ column copy MNC (8U)
                   │    MPS ◄── A_up ──────────────────► ISRC20     │ sinks I(IREF) from MPR
              VCOL ┴──────────────────────────────────────────── MNCS ─ MNC
                                                                    │
   IREF ──► MNR (8U diode, gd_div1) ── VGN ──┬──────┬──────┬────────┘
                                             │      │      │
   gd_down  MNM (8U) ─ MNS ◄─ A_dn ─ MNP ──► ISNK20 │      │
   gd_div1  MH1 (4U) ─ MS1 ◄─ A_1  ─ MP1 ──► ISNK10 │      │
   gd_div2  MH2 (2U) ─ MS2 ◄─ A_2  ─ MP2 ──────────► ISNK5 │
   gd_div3  MH3 (1U) ─ MS3 ◄─ A_3  ─ MP3 ─────────────────► ISNK2P5
            mirror    series   amp    protection (gate at VDD when enabled)

   gd_start  EN buffer, holds every series device off while EN is low
```

A unit (U) is three sg13_hv_nmos of 30 um by 10 um in series (an effective length of 30 um), which sets the mismatch of the 2.5 uA output. Each sunk series device has a protection NMOS above it with its gate at VDD, which keeps the series device under 1.7 V and so out of impact ionization. MPS sits in its own n-well tied to its source.

## Results

Every figure below was made by `signoff run` on 2026-12-25, on signoff/guidor.toml for the whole circuit and the model, and on signoff/gd_up.toml and signoff/gd_div1.toml for the drawn cells. In the whole-circuit runs gd_up and gd_div1 are their extracted layouts (capacitance only) and every other block is its schematic netlist with estimated wire loads, so signoff reports those rows as met on the schematic. The View column says which. The testbench wraps the whole circuit with the reference source (20 uA with 1 MOhm and 2 pF), an enable driven through 1 kOhm, and for each output a closed hv transmission gate to 5 pF and 1 kOhm to the bench voltage. Corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, passives and bipolars wcs) and fast (ff, 3.6 V, 125 C, bcs). The ratio rows also run at 2.7 V and 3.6 V at every corner, and the 2.5 uA output at 125 C. Each ratio sweep runs the bench voltages 0.1 V past both ends of the window, so that the pin covers the whole window behind its switch.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Systematic ratio error, every output, tt | at most 0.05% | 0.00013% | tt | core extracted, rest schematic | met |
| Systematic ratio error, every output, every corner and supply | at most 0.05% | 0.00051% | fast, 3.6 V | core extracted, rest schematic | met |
| Ratio error of the 2.5 uA output at 125 C | at most 0.05% | 0.00031% | fast, 3.6 V | core extracted, rest schematic | met |
| Ratio error of the up-mirror loop alone (ISRC20 against MPR) | at most 0.05% | 0.00021% | fast, 3.6 V | gd_up extracted | met |
| Ratio error of the first divider stage alone (ISNK10 against MNR) | at most 0.05% | 0.00030% | fast, 3.6 V | gd_div1 extracted | met |
| Output current change across the window | at most 0.02%/V | 0.000087%/V | fast, 3.6 V | core extracted, rest schematic | met |
| Ratio error sigma of the 2.5 uA output, 30 fixed-seed samples | at most 0.5% | 0.24% | tt | core extracted, rest schematic | met |
| Phase margin of each loop with its load | at least 50 deg | 77.8 deg | fast | core extracted, rest schematic | met |
| Start-up after a 10 us VDD ramp, after EN returns high, and after the reference arrives or returns | at most 20 us | 4.83 us | slow | core extracted, rest schematic | met |
| Supply current at tt | at most 400 uA | 134 uA | tt | core extracted, rest schematic | met |
| Baseline cascode mirror error over GUIDOR's | at least 1 | 17.5 | fast, 2.7 V | core extracted, rest schematic | met |
| Model against transistors, on points that the fit did not use | within 0.02% | 0.00016% | tt | model and transistors | met |
| Model's compliance edges against the transistors' (project row) | within 20 mV | 3.2 mV | slow | model and transistors | met |
| Margin of the model's edges outside the window (project row) | at least 0 mV | 561 mV | slow | model | met |
| Stretch: systematic ratio error | at most 0.01% | 0.00051% | fast, 3.6 V | core extracted, rest schematic | met |
| Stretch: settling after a 1 V output step | at most 2 us | 0.098 us | fast | core extracted, rest schematic | met |
| Recovery from every amplifier output and mirror drain at a rail | at most 0.05% | 0.00051% | fast | core extracted, rest schematic | met |
| VDD current with EN low | at most 1 uA | 0.015 uA | fast | core extracted, rest schematic | met |
| Output pin current with EN low | at most 10 nA | 2.3 nA | fast | core extracted, rest schematic | met |

The planted faults are caught: a shorted protection device in gd_down fails the current-change row at fast, a protection device drawn a tenth as wide pulls the model's fitted edge into the window, and tie strips left out of gd_div1 fail its LU.b row. `signoff run --release` on signoff/gd_up.toml, signoff/gd_div1.toml and signoff/guidor.toml on 2026-12-25 gave SIGNOFF PASS on all three, and `signoff/pending` is empty.

### Drawn core

gd_up and gd_div1 are drawn by `layout/gd_up.py` and `layout/gd_div1.py` with the kit's PCells. In gd_div1 the eight units of MNR and the four of MH1 form one common-centroid array of two rows (`D R H R R H R D`, with a dummy unit at each end of every row), and every unit is three stacked devices drawn alike. Its VSS return is a TopMetal1 mesh with a via stack at every unit. In gd_up MPR and MPM are four units each in ABBA over BAAB with a dummy at each row end, and MPS sits in its own n-well tied to MD.

| Cell | Area | Wiring | DRC | LVS | LU.b worst | Wide-line spacing | VSS drop between units |
|---|---|---|---|---|---|---|---|
| gd_up | 8437 um2 | 394 fF | 0 errors | match | 14.2 um (at most 20 um) | 0 violations | |
| gd_div1 | 43673 um2 | 2062 fF | 0 errors | match | 17.6 um (at most 20 um) | 0 violations | 0.24 uV (at most 8 uV) |

DRC and LVS are the kit's decks as signoff runs them. The last three columns come from `layout/rules.py`, the project's own measure of LU.b and of the wide-line spacing rules of the SG13G2 Layout Rules (sections 5.16, 5.17, 5.25 and 7.2.2). The VSS drop is computed from the drawn metal of gd_div1 with the sheet and via resistances of the SG13G2 Process Specification (sections 2.13 and 2.14), at 2.5 uA in each of the twelve active units, because the extraction is capacitance only. The planted layout fault in signoff/gd_div1.toml leaves out the tie strips between the array's columns, and the LU.b row catches it (22.6 um). The pictures are `doc/gd_up_layout.png` and `doc/gd_div1_layout.png`, written by `make pictures`.

### Model

`model/guidor.va` is a Verilog-A model of the whole IP, compiled with OpenVAF. Each output is its share of the IREF pin current times one plus a window error (a low-order function of the pin voltage, VDD and temperature), times a fall-off past its compliance edge. It also gives the IREF pin voltage and the EN behaviour. The `model` testbench fits it at each corner to transistor sweeps of every output from rail to rail at 2.7 V and 3.6 V and -40 C, 27 C and 125 C, and compares the two at 2.7 V and 3.6 V at 75 C and at 3.15 V at 0 C, which the fit does not use. `make model-map` runs the fitted model over VDD and temperature at each corner and records it in `runs/model_map.txt`. Its run of 2026-12-25 found a worst window error of 0.00052% (fast, 3.6 V, 125 C) and a smallest edge margin of 557 mV (slow, 2.7 V, -40 C), both from the model.

### Reference pin and absolute currents

Every output follows the current that reaches the IREF pin, not the bench source's 20 uA. The source's 1 MOhm takes the pin voltage over 1 MOhm, and that resistor has its own corner. The ratio testbench prints the pin and every output at mid-window (the same at both supply ends):

| Corner | V(IREF) | I(IREF) | ISRC20, ISNK20 | ISNK10 | ISNK5 | ISNK2P5 |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.795 V | 19.21 uA | 19.21 uA | 9.60 uA | 4.80 uA | 2.40 uA |
| tt, 125 C | 0.731 V | 19.08 uA | 19.08 uA | 9.54 uA | 4.77 uA | 2.38 uA |
| slow, -40 C | 0.884 V | 19.39 uA | 19.39 uA | 9.70 uA | 4.85 uA | 2.42 uA |
| slow, 125 C | 0.782 V | 19.21 uA | 19.21 uA | 9.61 uA | 4.80 uA | 2.40 uA |
| fast, 125 C | 0.677 V | 18.86 uA | 18.86 uA | 9.43 uA | 4.72 uA | 2.36 uA |

The pin therefore carries 3.0% to 5.7% less than 20 uA, and every output is that much below its nominal value while its ratio stays within the figures above.

### Disturbance between outputs

The step testbench opens one sunk output's load switch for 5 us, starves one sunk output, and overloads the sourced one. It judges the other outputs against the DC solution.

| Event | Other outputs, worst excursion (tt, slow, fast) | Settling to 0.1% after the event ends (tt, slow, fast) |
|---|---|---|
| ISNK20's switch opens for 5 us and recloses | 36%, 25%, 34% | 2.7 us, 2.5 us, 3.2 us |
| ISNK10's bench voltage pulled from mid-window to 0 V for 10 us and back | 10.1%, 9.8%, 9.7% | 2.4 us, 2.3 us, 2.7 us |
| ISRC20's bench voltage pulled to VDD for 10 us and back | 0.037%, 0.030%, 0.035% | inside 0.1% throughout |

The figures are `switch_excursion_pct`, `reclose_settle_us`, `starve_excursion_pct`, `starve_settle_us`, `source_overload_excursion_pct` and `source_overload_settle_us` of the step testbench in the same sign-off run. Both sunk cases have one cause. While a sunk pin is open or below compliance its amplifier winds up and its mirror drain falls towards 0 V, and when the pin returns the mirror device's channel charge at VDS near zero is returned to VGN, which every output shares. The reclosure also glitches the shared protection-gate node. A cure would hold a starved mirror drain near VGN through a catch path that only the amplifier's wind-up turns on. That path touches MD, not VGN, and it is later work beyond the specification. A consumer that powers down below compliance, or switches its bias input, must therefore expect the other outputs to move by up to about 36% for up to about 3.2 us.

### Operating modes

With EN high, the circuit starts by itself after the VDD ramp and needs no kick. If the reference is absent while VDD comes up and arrives at 30 us, every output is within 0.5% of its final value 4.6 us later at tt (4.8 us at slow, 3.6 us at fast). After the reference is interrupted for 10 us, the outputs are back within 0.5% in 3.7 us at tt (3.4 us at slow, 4.3 us at fast). These are the startup testbench's `reference_late_settle_us` and `reference_gap_settle_us`, judged by the start-up row as well.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 2.7 V to 3.6 V |
| VSS | ground | |
| EN | input | High enables. VDD-level CMOS |
| IREF | input | 20 uA sunk into the IP. The pin sits at the VGS of MNR, 0.68 V at fast to 0.88 V at slow (ratio testbench, see Reference pin and absolute currents) |
| ISRC20 | output | Sourced 20 uA. Compliance 0.4 V to VDD-1.4 V |
| ISNK20, ISNK10, ISNK5, ISNK2P5 | output | Sunk 20, 10, 5 and 2.5 uA. Compliance 1.4 V to VDD-0.4 V |

With EN low every series device is held off, the outputs are high impedance, the amplifier bias is off and MNR still sinks IREF.

## Tools

You need these on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. Only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | Every testbench |
| xschem | Netlists the leaf schematics |
| KLayout with its Python module | Draws the core cells, measures the own rules and writes the layout pictures |
| IHP SG13G2 PDK under `$PDK_ROOT` | Device models, xschem symbols and KLayout PCells |
| OpenVAF | Compiles the Verilog-A model |
| Python 3 with numpy, klayout, matplotlib and pytest | Measurement scripts, plots and their tests |

## Commands

```
make            # netlist every cell, draw the core and run every testbench once at tt
make test       # the measurement tests, then signoff run on each configuration in signoff/
make pictures   # the layout pictures in doc/
make schematic-pictures   # the schematic pictures in doc/schematics/ (needs rsvg-convert)
make plots      # the datasheet's curves in doc/plots/ from the last sign-off run and the model map
make model-map  # the model over supply and temperature, recorded in runs/model_map.txt
```

`make crossings` runs the ratio, loops and startup testbenches at corners that cross the specification's ranges (slow process hot, fast process cold, fast and hot at 2.7 V, slow and cold at 3.6 V, and passives of the opposite corner), with the drawn core extracted. It is not part of CI, and it records what it printed, failures too, in `runs/crossings.txt`. Its run of 2026-12-25, with gd_up and gd_div1 extracted, met all 54 rows at the six corners, with a worst ratio error of 0.00051%, a worst phase margin of 77.3 deg and a worst start-up of 4.80 us (the reference-late case at slow with fast passives).

`make loop-injection` cross-checks the loops testbench, which breaks each loop with 1 F on its mirror drain, against a voltage injected in series with the amplifier's input gate, on the up loop and the 2.5 uA loop at slow with the schematic netlists. It records both in `runs/loop_injection.txt`. Its run of 2026-12-25 gave 87.0 deg (up) and 85.6 deg (2.5 uA) by injection against the testbench's 79.1 deg and 84.1 deg, so the testbench reads low, on the safe side.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | The leaf schematics, drawn in xschem with the reason for each size beside the device |
| `layout/` | The layout scripts of gd_up and gd_div1, their shared kit access, the own rule script and the picture script |
| `model/guidor.va` | The Verilog-A model |
| `spice/guidor.sp` | The top level, hand-written |
| `spice/gd_baseline.sp` | The baseline cascode mirror, written by `tools/mkbaseline.py` |
| `benches/` | ngspice testbenches and the fixture that they share |
| `scripts/` | Measurement scripts that the testbenches call |
| `tests/` | pytest tests of the measurement and rule scripts, their cases, and the planted faults |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `crossings/` | The configurations for `make crossings` and `make loop-injection` |
| `runs/` | Recorded results of the longer runs, written by their make targets |
| `doc/` | The datasheet, the design review table, the design notes, and the layout, schematic and curve pictures |

## Sign-off

GUIDOR is signed off. The release run of `signoff run --release` on every configuration in `signoff/` on 2026-12-25 ended in SIGNOFF PASS for gd_up, gd_div1 and guidor, and only a last line of SIGNOFF PASS counts as signed off.
