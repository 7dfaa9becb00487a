# GUIDOR

GUIDOR is a precision binary current distributor for a mixed-signal microcontroller on IHP SG13G2. It takes one 20 uA reference current and gives one sourced 20 uA copy and sunk copies of 20, 10, 5 and 2.5 uA, each with a systematic ratio error of at most 0.05% over its compliance window, a supply of 2.7 V to 3.6 V and a temperature of -40 C to 125 C. It has no trim.

Ordinary and cascode mirrors follow their drain voltage through channel-length modulation, and their sourced and sunk copies err differently. GUIDOR removes that error by floating-drain equalization. A single-stage loop amplifier holds the drain of each mirror device at the VGS of its diode-connected reference, acting through a series output device, so that every mirror device works at exactly its reference's VDS. The reference current lands on MNR, a diode of eight identical units, and every sunk copy is a group of the same unit on MNR's gate (8, 4, 2 and 1 units), so each ratio is a count of identical devices. All 31 units on MNR's gate (VGN) sit in one matched array, gd_array. The technique follows Secareanu and Friedman, "A High Precision CMOS Current Mirror / Divider" (Section II).

Every device is an sg13_hv MOSFET and every compensation capacitor a cap_cmim. Every leaf cell is drawn. The datasheet is `doc/datasheet.md`.

## Block diagram

```
   VDD ─────────────┬───────────────────────────────────────────────┐
                    │ gd_up                                         │ gd_ref
              MPR ──┴── MPM          MD held at VCOL by A_up        │ bias VBN VBP VCN VCP
           (diode) │     │                                          │ column loop A_col
                   │    MPS ◄── A_up ──────────────────► ISRC20     │ sinks I(IREF) from MPR
              VCOL ┴──────────────────────────────────────────── MNCS ─ MDC
                                                                    │
   gd_array  MNR (8U diode) on IREF = VGN, MNC (8U) on MDC ─────────┘
             MNM (8U) on MDM, MH1 (4U) on MD1, MH2 (2U) on MD2, MH3 (1U) on MD3

   gd_down  MDM ─ MNS ◄─ A_dn ─ MNP ──► ISNK20
   gd_div1  MD1 ─ MS1 ◄─ A_1  ─ MP1 ──► ISNK10
   gd_div2  MD2 ─ MS2 ◄─ A_2  ─ MP2 ──► ISNK5
   gd_div3  MD3 ─ MS3 ◄─ A_3  ─ MP3 ──► ISNK2P5
            mirror drain, series, amp, protection (gate at VPROT, VDD filtered)

   gd_start  EN buffer, holds every series device off while EN is low
```

A unit (U) is three sg13_hv_nmos of 30 um by 10 um in series (an effective length of 30 um), which sets the mismatch of the 2.5 uA output. gd_array places the six groups in a 5 by 7 common centroid with MH3 at the centre and every group in point-symmetric pairs, with a dummy unit at each end of every row and a row of dummy devices above and below, on one VSS source mesh that joins the rest of VSS at one point. Each loop cell holds its amplifier, series device, protection device and Cc, and takes its mirror drain from the array as a port. Each sunk series device has a protection NMOS above it with its gate at VPROT, which gd_start filters from VDD (two stages of 2.25 MOhm of rhigh and 0.8 pF), so that the series device stays under 1.7 V and out of impact ionization while VDD ripple stays off the pins. MPS sits in its own n-well tied to its source.

## Results

Every figure below was made by the CI run of commit 35a8755 on 2026-12-26 (`.ci/run` on a clean clone, which calls `make test` and so `signoff run` on signoff/guidor.toml for the whole circuit and the model and on the eight block configurations for the drawn cells), unless a paragraph names another run. The protection-level filter and the ISRC20 changes in gd_up and gd_ref landed after that run; the section Protection level filter gives what they changed, from the CI run of commit 5aad875. In the whole-circuit runs every leaf is its drawn and extracted layout (capacitance only). The wiring between the blocks is not drawn, so `spice/guidor.sp` loads those nets with estimated capacitors, and the loops and noise testbenches put three times the estimate on every mirror drain. The testbench wraps the whole circuit with the reference source (20 uA with 1 MOhm and 2 pF), an enable driven through 1 kOhm, and for each output a closed hv transmission gate to 5 pF and 1 kOhm to the bench voltage. Corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, passives and bipolars wcs) and fast (ff, 3.6 V, 125 C, bcs). The ratio rows also run at 2.7 V and 3.6 V at every corner, and the 2.5 uA output at 125 C. Each ratio sweep runs the bench voltages 0.1 V past both ends of the window, so that the pin covers the whole window behind its switch.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Systematic ratio error, every output, tt | at most 0.05% | 0.00013% | tt | extracted | met |
| Systematic ratio error, every output, every corner and supply | at most 0.05% | 0.00051% | fast, 3.6 V | extracted | met |
| Ratio error of the 2.5 uA output at 125 C | at most 0.05% | 0.00031% | fast, 3.6 V | extracted | met |
| Output current change across the window | at most 0.02%/V | 0.000087%/V | fast, 3.6 V | extracted | met |
| Ratio error sigma of the 2.5 uA output, 30 fixed-seed samples | at most 0.5% | 0.21% | tt | extracted | met |
| Phase margin of each loop with its load, every mirror drain at three times its estimated wire | at least 50 deg | 84.2 deg | fast | extracted | met |
| Start-up after a 10 us VDD ramp, from VDD reaching 2.7 V | at most 20 us | 0 us | every corner | extracted | met |
| Supply current at tt | at most 400 uA | 134 uA | tt | extracted | met |
| Baseline cascode mirror error over GUIDOR's | at least 1 | 17.5 | fast, 2.7 V | extracted | met |
| Model against transistors on ratio error, on points that the fit did not use | within 0.02% | 0.00016% | tt | model and transistors | met |
| Model against transistors on each output's current, same points (project row) | within 0.1% | 0.0067% | fast | model and transistors | met |
| Model's compliance edges against the transistors' (project row) | within 20 mV | 3.2 mV | slow | model and transistors | met |
| Margin of the model's edges outside the window (project row) | at least 0 mV | 561 mV | slow | model | met |
| Stretch: systematic ratio error | at most 0.01% | 0.00051% | fast, 3.6 V | extracted | met |
| Stretch: settling after a 1 V output step (CI run of commit b6ab121) | at most 2 us | 0.136 us | fast | extracted | met |
| Restart after EN returns high (project row) | at most 20 us | 3.49 us | fast | extracted | met |
| Start-up with the reference arriving 10 us after VDD is up (project row) | at most 20 us | 5.17 us | slow | extracted | met |
| Restart after a 10 us interruption of the reference (project row) | at most 20 us | 4.40 us | fast | extracted | met |
| Largest distance of any mirror drain from its loop's reference, whole window, both supply ends (project row) | at most 1 mV | 0.384 mV | fast, 3.6 V | extracted | met |
| Recovery from every amplifier output and mirror drain at a rail (project row) | at most 0.05% | 0.00051% | fast | extracted | met |
| Distance of each held node from its rail as the recovery cases start (project row) | at most 50 mV | 1.8 mV | fast | extracted | met |
| VDD current with EN low, from 5 us after EN falls (project row) | at most 1 uA | 0.017 uA | fast | extracted | met |
| Output pin current with EN low (project row) | at most 10 nA | 2.5 nA | fast | extracted | met |
| Rms noise of each output, 1 Hz to 10 MHz, as a share of its current, every mirror drain at three times its estimated wire (project row) | at most 0.1% | 0.091% | fast | extracted | met |
| Supply rejection of each output at 1 kHz (project row) | at most 0.01%/V | 0.0044%/V | fast | extracted | met |
| Supply rejection of each output at 1 MHz (project row, CI run of commit 5aad875) | at most 0.5%/V | 0.41%/V | fast | extracted | met |

The block configurations hold each drawn cell alone, extracted, in a testbench of its own, with the locked rows of gd_up and gd_div1 and one project row for each other cell:

| Row | Limit | Worst | Where |
|---|---|---|---|
| gd_up: ISRC20 against the current drawn from MPR, whole window, both supply ends | at most 0.05% | 0.00021% | fast, 3.6 V |
| gd_div1 with gd_array: ISNK10 against half the current into MNR | at most 0.05% | 0.00030% | fast, 3.6 V |
| gd_array: every group against MNR, every drain at MNR's VGS (project row) | at most 0.05% | 0.00000001% | fast |
| gd_ref: the column copy's current against eight bench units (project row) | at most 0.05% | 0.00030% | fast, 3.6 V |
| gd_down: ISNK20 against eight bench units (project row) | at most 0.05% | 0.00030% | fast, 3.6 V |
| gd_div2: ISNK5 against a quarter of eight bench units (project row) | at most 0.05% | 0.00030% | fast, 3.6 V |
| gd_div3: ISNK2P5 against an eighth of eight bench units (project row) | at most 0.05% | 0.00032% | fast, 3.6 V |
| gd_start: every output within reach of its rail, EN high and low (project row) | at most 50 mV | 12.2 mV | slow |
| Every loop cell: its mirror drain's largest distance from VGN (VCOL in gd_up), whole window, both supply ends (project rows) | at most 1 mV | 0.381 mV (gd_up), 0.224 mV (gd_ref), 0.216 mV (each sunk cell) | fast, 3.6 V |

The planted faults are caught: a shorted protection device in gd_down fails the current-change row at fast, a protection device drawn a tenth as wide pulls the model's fitted edge into the window, gd_div2's series gate wired to its amplifier's tail node fails gd_div2's mirror drain row (while its ratio row still passes at tt and slow), and tie strips left out of gd_array fail its LU.b row. The circuit faults are slips in a cell's schematic and its layout alike. `signoff run --release` gave SIGNOFF PASS on guidor, gd_array, gd_up, gd_ref, gd_down, gd_div1, gd_div2, gd_div3 and gd_start on 2026-12-25, when `signoff/pending` was empty. In the CI run of commit 35a8755 every block configuration gave SIGNOFF PASS, and guidor gave SIGNOFF OPEN, with every row of the specification met and open only on the rows in `signoff/pending`. Those are the project's own isolation rows (the load-switching and starved-pin events, the starved pin's sourced current and the catch leakage), which are beyond the specification and unmet, because the catch path that met most of them (commit 2930731) was taken out again until its detector has hysteresis; the design notes give its figures and the reason.

### Drawn cells

Each cell is drawn by one script in `layout/` with the kit's PCells. The four sunk loops share `layout/sink_loop.py`, and gd_ref and gd_start share `layout/channel.py`. In every loop cell the amplifier's matched pairs sit side by side in the same orientation, and the series and protection devices sit in a guard ring. In gd_up MPR and MPM are four units each in ABBA over BAAB with a dummy at each row end, and MPS sits in its own n-well tied to MD.

The rows of gd_start, gd_up and gd_ref are from the CI run of commit 5aad875, the others from that of commit 35a8755.

| Cell | Area | Wiring | DRC | LVS | LU.b worst | Wide-line spacing | VSS drop between units | Centroid offset |
|---|---|---|---|---|---|---|---|---|
| gd_array | 86369 um2 | 4734 fF | 0 errors | match | 17.6 um | 0 violations | 0.65 uV (at most 8 uV) | 0 um (at most 2 um) |
| gd_up | 8437 um2 | 381 fF | 0 errors | match | 14.2 um | 0 violations | | |
| gd_ref | 4514 um2 | 252 fF | 0 errors | match | 15.3 um | 0 violations | | |
| gd_down | 3091 um2 | 142 fF | 0 errors | match | 13.2 um | 0 violations | | |
| gd_div1 | 2889 um2 | 131 fF | 0 errors | match | 13.2 um | 0 violations | | |
| gd_div2 | 2848 um2 | 124 fF | 0 errors | match | 13.2 um | 0 violations | | |
| gd_div3 | 5156 um2 | 128 fF | 0 errors | match | 13.2 um | 0 violations | | |
| gd_start | 1892 um2 | 151 fF | 0 errors | match | 6.1 um | 0 violations | | |

DRC and LVS are the kit's decks as signoff runs them. LU.b is at most 20 um everywhere. The last four columns come from `layout/rules.py`, the project's own measure of LU.b and of the wide-line spacing rules of the SG13G2 Layout Rules (sections 5.16, 5.17, 5.25 and 7.2.2), and of the array. The VSS drop is computed from the drawn metal of gd_array with the sheet and via resistances of the SG13G2 Process Specification (sections 2.13 and 2.14), at 2.5 uA in each of the 31 active units, because the extraction is capacitance only. The centroid offset is the largest distance in x or y between MNR's centroid and any other group's, from the drawn gate positions. About 2.4 pF of gd_array's wiring figure is the gates' own area, which Magic's extraction counts as poly over substrate on top of the device model's gate capacitance, so the extracted runs see VGN slower than it is. The pictures are `doc/*_layout.png`, written by `make pictures`.

### Model

`model/guidor.va` is a Verilog-A model of the whole IP, compiled with OpenVAF. Each output is its share of the IREF pin current times one plus a window error (a low-order function of the pin voltage, VDD and temperature), times a fall-off past its compliance edge. It also gives the IREF pin voltage and the EN behaviour. The `model` testbench fits it at each corner to transistor sweeps of every output from rail to rail at 2.7 V and 3.6 V and -40 C, 27 C and 125 C. It then compares the two on points that the fit does not use: the odd points of those sweeps, and every point of sweeps at 2.7 V and 3.6 V at 75 C and at 3.15 V at 0 C. At each of these points it compares the ratio error, each output's current and the compliance edges. `make model-map` runs the fitted model over VDD and temperature at each corner and records it in `runs/model_map.txt`. Its run of 2026-12-25, with every leaf extracted, found a worst window error of 0.00052% (fast, 3.6 V, 125 C) and a smallest edge margin of 557 mV (slow, 2.7 V, -40 C), both from the model.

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

### Noise and supply rejection

The noise testbench runs `.noise` and `.ac` on the whole circuit at mid-window (sparse solver, because KLU gives wrong noise), with every mirror drain's wire at three times its estimate. The worst rms noise from 1 Hz to 10 MHz is on ISNK2P5, 1.97 nA (0.082%) at tt and 2.15 nA (0.091%) at fast. It is mostly MH3's own channel noise, and the design notes (section Loop gain and the 2.5 uA output's noise) give the runs that showed it. From 10 MHz to 100 MHz, which no row holds, each output carries a further 0.091% (ISRC20, slow) to 0.34% (ISNK2P5, fast). Each output's current change per volt of VDD rises at 20 dB a decade from 0.0006%/V to 0.0044%/V at 1 kHz to 0.42%/V to 4.5%/V at 1 MHz. In that run both came from the protection gates, which then sat at VDD. The gate capacitance of each protection NMOS coupled supply ripple into its sunk pin, and the column's protection device loaded the up mirror's diode node, which MPM copies into ISRC20. The protection gates now sit at a filtered level, and the section Protection level filter gives the figures since. The datasheet gives the figures for each output.

### Protection level filter

In the CI run of commit 5aad875 the protection gates sit at VPROT, which gd_start filters from its EN buffer through two stages of 2.25 MOhm of rhigh and 0.8 pF of cap_cmim, with a PMOS bypass that charges it at start-up. VPROT keeps 0.5% to 1.1% of VDD's ripple at 1 MHz, and its DC level is VDD, so DR-1 and the window's bottom are unchanged. In gd_up VCOL reaches its amplifier on Metal4 over the PMOS well and MPS is 50 um wide (was 100 um), and in gd_ref the column's protection device is 6 um by 2 um (was 12 um by 4 um), which keep VDD ripple out of ISRC20. Against the run of commit 35a8755:

| Figure | 35a8755 | 5aad875 |
|---|---|---|
| Supply rejection at 1 MHz, every output and corner | 0.42%/V to 4.5%/V | 0.06%/V to 0.41%/V (ISRC20) |
| Supply rejection at 10 MHz | not printed | 0.24%/V (ISNK20) to 13.9%/V (ISRC20) |
| Start-up, from VDD reaching 2.7 V (tt, slow, fast) | 0, 0, 0 us | 0.77, 3.95, 0 us |
| Output pin current with EN low, worst | 2.5 nA | 1.3 nA (0.5 nA at tt, where it was 0.001 nA) |
| Other outputs on ISNK20's switch (tt, slow, fast) | 31%, 24%, 29% | 51%, 28%, 58% |
| Other outputs on a starve through 1 kOhm | 26%, 21%, 28% | 30%, 20%, 36% |
| Other outputs on a starve through a near short | 29%, 27%, 30% | 32%, 24%, 38% |

The start-up is slower because VPROT charges through its filter, and the disturbances are larger because a pin's edge now moves the high-impedance VPROT, which recovers over microseconds instead of being driven back by the buffer. Every other row of the table above held within its limit in that run, and the whole-circuit sign-off ended SIGNOFF OPEN on the isolation rows of `signoff/pending` alone. The mismatch row read 0.16% (30 fixed-seed samples, which fall on other devices once devices are added).

### Disturbance between outputs

Each event has a testbench of its own: sink_switch opens one sunk output's load switch for 5 us, starve and short pull one sunk output's bench voltage to 0 V through 1 kOhm and through a near short, and overload and source_switch hold the sourced output at VDD or open its switch. Each judges the other outputs against the DC solution.

| Event | Other outputs, worst excursion (tt, slow, fast) | Settling to 0.1% after the event ends (tt, slow, fast) |
|---|---|---|
| ISNK20's switch opens for 5 us and recloses | 31%, 24%, 29% | 2.8 us, 2.6 us, 3.2 us |
| ISNK10's bench voltage pulled from mid-window to 0 V through 1 kOhm for 10 us and back | 26%, 21%, 28% | 2.4 us, 2.3 us, 2.8 us |
| The same through a near short | 29%, 27%, 30% | 2.4 us, 2.3 us, 2.8 us |
| ISRC20's bench voltage pulled to VDD for 10 us and back | 0.032%, 0.026%, 0.033% | inside 0.1% throughout |
| ISRC20's switch opens for 5 us and recloses | 0.078%, 0.083%, 0.067% | inside 0.1% throughout |

They are the `*_excursion_pct` and `*_settle_us` figures of those testbenches in the same sign-off run. The sunk cases have one cause. While a sunk pin is open or below compliance its amplifier winds up and its mirror drain falls towards 0 V, and when the pin returns the mirror device's channel charge at VDS near zero is returned to VGN, which every output shares. The reclosure also glitches the shared protection-gate node. A cure would hold a starved mirror drain near VGN through a catch path that only the amplifier's wind-up turns on. That path touches MD, not VGN, and it is later work beyond the specification; the design notes record a first study of it on scratch copies of the step testbench and a drawn cut (commit 2930731) that was taken out again because its detector has no hysteresis, so neither is in the product. A consumer that powers down below compliance, or switches its bias input, must therefore expect the other outputs to move by up to about 31% for up to about 3.2 us, and with the protection-level filter by up to 58% (fast) for up to 3.3 us.

### Operating modes

With EN high, the circuit starts by itself after the VDD ramp and needs no kick. If the reference is absent while VDD comes up and arrives at 20 us, 10 us after VDD is up, every output is within 0.5% of its final value 4.8 us later at tt (5.2 us at slow, 3.9 us at fast). After the reference is interrupted for 10 us, the outputs are back within 0.5% in 3.8 us at tt (3.4 us at slow, 4.4 us at fast). These are the reference_late and reference_gap testbenches, held by the project rows reference_late_start and reference_gap_restart.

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
| KLayout | Draws the cells and writes the layout pictures |
| IHP SG13G2 PDK under `$PDK_ROOT` | Device models, xschem symbols and KLayout PCells |
| OpenVAF | Compiles the Verilog-A model |
| Python 3 and its venv module | Measurement and layout scripts, plots and their tests. `make` creates a virtual environment in `build/venv` with `python3 -m venv` and installs into it, from `requirements.txt` and pinned, the packages that they import (numpy, klayout, matplotlib, pytest) and psutil, which the kit's PCell library looks for. On Debian 13 these are the packages python3 and python3-venv |
| rsvg-convert | Only for `make schematic-pictures` (Debian's librsvg2-bin) |

## Commands

```
make            # install the Python packages, netlist and draw every cell, run every testbench once at tt
make packages   # only the virtual environment build/venv with the pinned Python packages
make test       # the measurement tests, then signoff run on each configuration in signoff/
make pictures   # the layout pictures in doc/
make schematic-pictures   # the schematic pictures in doc/schematics/
make plots      # the datasheet's curves in doc/plots/ from the last sign-off run and the model map
make model-map  # the model over supply and temperature, recorded in runs/model_map.txt
```

`make` runs its testbenches together on the machine's cores (`JOBS`, by default every core), and prints each testbench's figures on one line of its own. Each start-up and output event has a testbench of its own, so that the long transients run side by side. Every Python script, layout script and test runs in `build/venv`. Debian's own Python refuses pip outside a virtual environment, so nothing is installed into it. The testbenches' scripts call `python3` by name, and make puts `build/venv/bin` first on PATH where it calls signoff, so they run in the same environment. `make test` ends with a table of the time that each configuration's sign-off took.

`.ci/run` installs make, python3, python3-venv and ca-certificates with apt, checks the tools, and calls `make test`. It needs no standard input and no files in HOME, and it runs with the system Python alone on PATH.

`make` from a fresh clone took 2 min 39 s (14 min 51 s of CPU) on 8 cores on 2026-12-26 with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, at commit a58de48, and ended with an error, because the isolation rows in `signoff/pending` miss at tt. `.ci/run` on a clean clone, the same way, took 20 min 6 s at commit 35a8755 and 24 min 35 s at commit 5aad875. In the second run the whole circuit's sign-off took 23 min 38 s (14.6 min of testbenches, then 9.0 min for its two planted faults, of which the model testbench at three corners is the longest), and the eight block configurations ran beside it, gd_array in 9 min 41 s (it redraws its layout for its planted fault) and the other seven in 3 min 45 s together. Both runs are over the 20 minutes aimed at.

`make crossings` runs the ratio, loops and start-up testbenches (startup, enable, reference_late and reference_gap) at corners that cross the specification's ranges (slow process hot, fast process cold, fast and hot at 2.7 V, slow and cold at 3.6 V, and passives of the opposite corner), with every leaf extracted. It is not part of CI, and it records what it printed, failures too, in `runs/crossings.txt`. Its run of 2026-12-25, made while one startup testbench still held all four start-up events, met all 54 rows at the six corners, with a worst ratio error of 0.00051% (the fast, hot corner, at the 3.6 V end of its supply sweep), a worst phase margin of 77.3 deg (fast process cold) and a worst start-up of 4.80 us (slow process with fast passives).

`make loop-injection` runs the voltage injection of the loops testbench on the up loop and the 2.5 uA loop at fast with every leaf extracted, once with the mirror drains' wire at its estimate and once at three times it, and the transfer from MH3's drain current to the ISNK2P5 pin against frequency. It is not part of CI, and it records what it printed, failures too, in `runs/loop_injection.txt`. Its run of 2026-12-26, with gd_div3's 4.5 pF capacitor, gave the 2.5 uA loop 88.0 deg at 0.44 MHz (87.7 deg with three times the wire) and the up loop 86.3 deg at 1.25 MHz, and a transfer that peaks at 1.010 (1.015). The same target run with the earlier 1.5 pF capacitor is kept in `runs/loop_injection_cc_1p5pf.txt` (84.2 deg at 1.27 MHz, peak 1.030); the design notes (section Loop gain and the 2.5 uA output's noise) give what the two runs show. Both runs took the loop gain at 40 points a decade; the loops testbench now takes 20.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | The leaf schematics, drawn in xschem with the reason for each size beside the device |
| `layout/` | One layout script for each cell, their shared kit access and drawing modules, the own rule script and the picture script |
| `model/guidor.va` | The Verilog-A model |
| `spice/guidor.sp` | The top level, hand-written |
| `spice/gd_baseline.sp` | The baseline cascode mirror, written by `tools/mkbaseline.py` |
| `benches/` | ngspice testbenches and the fixture that they share |
| `scripts/` | Measurement scripts that the testbenches call |
| `tests/` | pytest tests of the measurement and rule scripts, their cases, and the planted faults |
| `signoff/` | The sign-off configurations, the locked limits, the corners of the block configurations and the pending list |
| `crossings/` | The configurations for `make crossings` and `make loop-injection` |
| `runs/` | Recorded results of the longer runs, written by their make targets |
| `doc/` | The datasheet, the design review table, the design notes, and the layout, schematic and curve pictures |

## Sign-off

GUIDOR is signed off with every leaf drawn, and only a last line of SIGNOFF PASS counts as signed off. The release run of `signoff run --release` on every configuration in `signoff/` on 2026-12-25 ended in SIGNOFF PASS for guidor, gd_array, gd_up, gd_ref, gd_down, gd_div1, gd_div2, gd_div3 and gd_start. In the CI run of commit 35a8755 every block configuration ended in SIGNOFF PASS, and guidor in SIGNOFF OPEN on the project's isolation rows in `signoff/pending` alone, which `.ci/run` prints; every row of the specification was met.
