# GUIDOR precision binary current distributor

GUIDOR copies one 20 uA reference current into one sourced 20 uA output and four sunk outputs of 20, 10, 5 and 2.5 uA, for the DAC and ADC bias inputs of a mixed-signal microcontroller on IHP SG13G2. Each copy keeps a systematic ratio error of at most 0.05% anywhere in its compliance window, from 2.7 V to 3.6 V and from -40 C to 125 C, without trim.

Each mirror device in GUIDOR works at exactly the drain voltage of its diode-connected reference. A single-stage loop amplifier holds the mirror drain at the reference's VGS through a series output device (floating-drain equalization), so channel-length modulation cancels and the ratio no longer follows the output voltage, the supply or the polarity of the copy. Every sunk copy is a group of identical units on the gate of the reference diode MNR, so each ratio is a count of devices, and every unit sits in one matched common-centroid array.

## Features

- Ratio error of every output at most 0.00051% over the window, the corners and both supply ends (transistors, every cell drawn and extracted)
- Output current change across the window at most 0.00009%/V
- Ratio error sigma of the 2.5 uA output 0.21% from mismatch, untrimmed
- Phase margin of every loop 84 deg or more with its load and three times the estimated wire on every mirror drain
- Every output settled within 4.0 us of VDD reaching 2.7 V in a 10 us ramp, and within 5.2 us of EN returning high or of a late reference arriving
- Supply rejection 0.41%/V or better at 1 MHz, the protection gates on a filtered level
- 134 uA from VDD at 3.3 V and 27 C, 0.017 uA or less with EN low
- Output noise 0.091% rms or less from 1 Hz to 10 MHz
- sg13_hv devices only, cap_cmim compensation, no trim and no clock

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

A unit (U) is three sg13_hv_nmos of 30 um by 10 um in series. The 31 units sit in gd_array as a 5 by 7 common centroid with dummies along every edge, and each loop cell takes its mirror drain from the array. The protection device above each sunk series device keeps the series device under 1.7 V, which keeps its impact-ionization current, which no loop sees, out of the output. The schematics of the eight cells are in `doc/schematics/`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 2.7 V to 3.6 V |
| VSS | ground | |
| EN | input | High enables. VDD-level CMOS |
| IREF | input | Reference current, sunk into the IP. The pin sits at the VGS of MNR (0.68 V to 0.88 V) |
| ISRC20 | output | Sourced copy of I(IREF) |
| ISNK20 | output | Sunk copy of I(IREF) |
| ISNK10 | output | Sunk copy of I(IREF)/2 |
| ISNK5 | output | Sunk copy of I(IREF)/4 |
| ISNK2P5 | output | Sunk copy of I(IREF)/8 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 2.7 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference current into IREF, from a source of 1 MOhm with 2 pF | | 20 | | uA |
| ISRC20 pin voltage (compliance) | 0.4 | | VDD-1.4 | V |
| ISNK20, ISNK10, ISNK5, ISNK2P5 pin voltage (compliance) | 1.4 | | VDD-0.4 | V |
| Load on each output, behind a switch | | 5 | | pF |

## Electrical characteristics

Every figure in this section was made by the CI run of commit 35a8755 on 2026-12-26 (`.ci/run`, whose `make test` runs `signoff run signoff/guidor.toml`), which met every row of the specification and ended SIGNOFF OPEN on the project's isolation rows alone (see Load switching and a starved output). The protection-level filter and the ISRC20 changes landed after that run; the rows marked (5aad875) below, the application note on supply ripple and the paragraphs that name it give the figures that they changed, from the CI run of commit 5aad875, and the row marked (b6ab121) gives the step settling from the CI run of commit b6ab121. Each of these runs simulates the whole circuit as transistors in ngspice, with every cell from its drawn and extracted layout (capacitance only) and estimated loads on the wiring between the cells, three times the estimate on every mirror drain in the loops and noise testbenches. Their testbenches load each output through a closed hv transmission gate, 5 pF and 1 kOhm to the bench voltage. Min and Max are taken over the corners tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C) and fast (ff, 3.6 V, 125 C), with the ratio rows also at 2.7 V and 3.6 V at every corner and at 125 C. Typ is tt at 3.3 V and 27 C. The ratio error is I_k / (n_k x I(IREF)) - 1, with I(IREF) the current measured at the pin, and each ratio figure is the largest absolute error over the output's whole window.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Ratio error, ISRC20 | whole window | 0.000016 | 0.00013 | 0.00051 | % |
| Ratio error, ISNK20 | whole window | 0.0000005 | 0.000031 | 0.00030 | % |
| Ratio error, ISNK10 | whole window | 0.0000004 | 0.000031 | 0.00030 | % |
| Ratio error, ISNK5 | whole window | 0.0000004 | 0.000031 | 0.00030 | % |
| Ratio error, ISNK2P5 | whole window | 0.0000004 | 0.000031 | 0.00031 | % |
| Output current change across the window | every output | | 0.0000007 | 0.000087 | %/V |
| Ratio error sigma, ISRC20 | tt, mid-window, 30 mismatch samples | | 0.268 | | % |
| Ratio error sigma, ISNK20 | tt, mid-window, 30 mismatch samples | | 0.110 | | % |
| Ratio error sigma, ISNK10 | tt, mid-window, 30 mismatch samples | | 0.135 | | % |
| Ratio error sigma, ISNK5 | tt, mid-window, 30 mismatch samples | | 0.145 | | % |
| Ratio error sigma, ISNK2P5 | tt, mid-window, 30 mismatch samples | | 0.212 | | % |
| IREF pin voltage | 20 uA source with 1 MOhm | 0.677 | 0.795 | 0.884 | V |
| Current reaching the IREF pin | 20 uA source with 1 MOhm | 18.86 | 19.21 | 19.39 | uA |
| Phase margin of each loop | window ends and middle, voltage injected at the amplifier's input gate | 84.2 | | 88.0 | deg |
| Unity-gain frequency of each loop | | 0.43 | | 1.50 | MHz |
| DC loop gain | | 67.7 | | 81.0 | dB |
| Mirror drain against its loop's reference, every loop | whole window, 2.7 V and 3.6 V | 0.0008 | 0.23 | 0.38 | mV |
| Start-up during a 10 us VDD ramp, to 0.5% (5aad875) | time from VDD reaching 2.7 V | 0 | 0.77 | 3.95 | us |
| Restart after EN returns high, to 0.5% | | 3.04 | 3.15 | 3.49 | us |
| Start-up with the reference arriving 10 us after VDD, to 0.5% | time from its arrival | 3.87 | 4.84 | 5.17 | us |
| Restart after a 10 us interruption of the reference, to 0.5% | time from its return | 3.45 | 3.76 | 4.40 | us |
| Settling after a 1 V output step, to 0.1% (b6ab121) | up and down, starting 0.25 V above the window's bottom at 3.3 V and 0.4 V at 3.6 V; at 2.7 V a 0.9 V step across the whole window | 0.054 | 0.078 | 0.136 | us |
| Supply current | tt, 3.3 V, 27 C only | | 134 | | uA |
| VDD current with EN low (5aad875) | from 5 us after EN falls | 0.0059 | 0.0074 | 0.017 | uA |
| Output pin current with EN low (5aad875) | | 0.47 | 0.51 | 1.3 | nA |
| Output noise, ISNK2P5 (the worst), 1 Hz to 10 MHz | mid-window | 1.79 | 1.97 | 2.15 | nA rms |
| Output noise as a share of the current, every output, 1 Hz to 10 MHz | mid-window | 0.026 | | 0.091 | % rms |
| Output noise as a share of the current, every output, 10 MHz to 100 MHz | mid-window | 0.091 | | 0.34 | % rms |
| Supply rejection at 1 kHz, every output | mid-window | 0.0006 | | 0.0044 | %/V |
| Supply rejection at 1 MHz, every output (5aad875) | mid-window | 0.061 | | 0.41 | %/V |
| Supply rejection at 10 MHz, every output (5aad875) | mid-window | 0.24 | | 13.9 | %/V |
| Worst error of a plain cascode mirror of the same devices over GUIDOR's | same sweep, 2.7 V and 3.6 V | 17.5 | | 12874 | x |

The supply current was simulated at tt only, because the specification states it there. The mismatch samples use fixed seeds at tt, so each sigma is an estimate from 30 samples, which scatters by about 13%. The model bench in the same run gave a largest difference of 0.00016% in ratio error between the Verilog-A model and the transistors at tt, and of 0.0067% in any output's current at any corner, on points that the fit did not use, and compliance edges within 3.2 mV of the transistors' at every corner. VDD reaches 2.7 V at 7.5 us (fast), 8.2 us (tt) and 10.0 us (slow) into the ramp, so in that run every output was within 0.5% before VDD reached 2.7 V, and the start-up row read 0 us; with the protection-level filter it reads 0.77 us, 3.95 us and 0 us (tt, slow, fast).

The noise testbench also prints each output's rms noise from 10 MHz to 100 MHz, which no row holds. It is larger than the band below 10 MHz, because the mirror's own channel noise reaches the pin above the loops' crossover (see the design notes, section Loop gain and the 2.5 uA output's noise). A consumer that integrates its bias over less than about 50 ns sees it.

| Output | 1 Hz to 10 MHz (tt, slow, fast) | 10 MHz to 100 MHz (tt, slow, fast) |
|---|---|---|
| ISRC20 | 0.044, 0.041, 0.045 % rms | 0.097, 0.091, 0.103 % rms |
| ISNK20 | 0.029, 0.026, 0.032 % rms | 0.118, 0.110, 0.127 % rms |
| ISNK10 | 0.041, 0.037, 0.046 % rms | 0.166, 0.154, 0.180 % rms |
| ISNK5 | 0.059, 0.053, 0.066 % rms | 0.236, 0.217, 0.254 % rms |
| ISNK2P5 | 0.082, 0.074, 0.091 % rms | 0.315, 0.291, 0.340 % rms |

## Typical performance curves

Each curve below was drawn by `make plots` (`scripts/plots.py`) from the folders of the same CI run, except the model map, which comes from `make model-map` (`runs/model_map.txt`).

![Ratio error against bench voltage](plots/ratio_error.png)

Ratio error of each output against its bench voltage at each corner, at 3.6 V (solid) and 2.7 V (dashed). Transistors, every cell extracted, ratio testbench.

![Output current past the window](plots/compliance.png)

Each output as a share of its nominal copy of I(IREF), with the pin taken from its own rail to the other, at 2.7 V and 27 C. The shaded band is the window. Transistors (solid) and the fitted Verilog-A model (dashed), model testbench.

![Mismatch histogram](plots/mismatch_2p5.png)

Ratio error of ISNK2P5 over 30 fixed-seed mismatch samples at tt, mid-window. Transistors, every cell extracted, match testbench.

![Loop gain](plots/loop_gain.png)

Loop gain of each of the six loops at tt, mid-window, with three times the estimated wire on every mirror drain. Transistors, every cell extracted, loops testbench (a voltage injected in series with each amplifier's input gate, so that the loop keeps its mirror drain's load).

![Start-up](plots/startup.png)

Every output against its DC value at tt after the VDD ramp, and with EN low from 2 us to 12 us. Transistors, every cell extracted, startup and enable testbenches.

![Step and reclosure](plots/step.png)

Every output after a 1 V step of every bench voltage at 2 us, at tt. Transistors, every cell extracted, step testbench. At 3.3 V and 3.6 V a step that starts at the window's bottom settles more slowly, because it lifts VPROT above VDD for some microseconds.

![Load switching and a starved output](plots/isolation.png)

The other outputs as ISNK20's load switch opens at 2 us and recloses at 7 us, and as ISNK10's bench voltage falls to 0 V through 1 kOhm at 2 us and returns at 12 us, at tt, slow and fast. Transistors, every cell extracted, sink_switch and starve testbenches.

![Model map](plots/model_map.png)

Worst ratio error in the window against temperature, from the Verilog-A model fitted at each corner. Model only.

## Operating modes

The figures in this section and in the application notes come from the same CI run of commit 35a8755 as the electrical characteristics (its start-up, restart, ratio, event, noise and model testbenches), except where a paragraph names another run.

**Enabled.** With EN high every loop runs and the outputs follow I(IREF). GUIDOR starts by itself after the VDD ramp and needs no kick, because no loop has a dead or latched state while the reference is present.

**Power-down.** With EN low every series device is held off, the amplifier bias is off and the outputs are high impedance (1.3 nA or less from 5 us after EN falls, CI run of commit 5aad875; VPROT falls slowly through its filter). MNR still sinks the reference, so the IREF pin stays at its VGS and the source never floats. VDD draws 0.017 uA or less from 5 us after EN falls.

**Start-up and restart.** During a 10 us VDD ramp the outputs are within 0.5% of their final values within 0.77 us, 3.95 us and 0 us (tt, slow, fast) of VDD reaching 2.7 V, because VPROT charges through its filter (CI run of commit 5aad875). After EN returns high they are within 0.5% in 3.5 us or less. Both restarts overshoot for about 2 us (see the start-up curves), because the mirror drains rise from 0 V and couple charge into VGN, which every output shares.

**Reference late or interrupted.** If VDD comes up with EN high and no reference, and the reference arrives at 20 us, 10 us after VDD is up, the outputs are within 0.5% 4.8 us later at tt (3.9 us to 5.2 us over the corners). After a 10 us interruption of the reference they are within 0.5% 3.4 us to 4.4 us after it returns.

## Application notes

**Reference source and absolute current.** Each output is a ratio of the current that reaches the IREF pin, not of the source's nominal value. With the bench source of 20 uA and 1 MOhm the pin takes 18.86 uA to 19.39 uA (3.0% to 5.7% less), because the resistor carries the pin voltage and has its own corner. Every output is then that much below its nominal current while its ratio error stays within the figures above. For an exact absolute current, drive IREF from a source whose own impedance is far above 1 MOhm.

| Corner | V(IREF) | I(IREF) | ISRC20, ISNK20 | ISNK10 | ISNK5 | ISNK2P5 |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.795 V | 19.21 uA | 19.21 uA | 9.60 uA | 4.80 uA | 2.40 uA |
| tt, 125 C | 0.731 V | 19.08 uA | 19.08 uA | 9.54 uA | 4.77 uA | 2.38 uA |
| slow, -40 C | 0.884 V | 19.39 uA | 19.39 uA | 9.70 uA | 4.85 uA | 2.42 uA |
| slow, 125 C | 0.782 V | 19.21 uA | 19.21 uA | 9.61 uA | 4.80 uA | 2.40 uA |
| fast, 125 C | 0.677 V | 18.86 uA | 18.86 uA | 9.43 uA | 4.72 uA | 2.36 uA |

**Load switching and a starved output.** The outputs share VGN, so an event on one output disturbs the others until their loops settle. While a sunk pin is open or below compliance its amplifier winds up and its mirror drain falls towards 0 V, and when the pin returns the mirror's channel charge is returned to VGN.

| Event | Other outputs, worst excursion (tt, slow, fast) | Settling to 0.1% after the event ends (tt, slow, fast) |
|---|---|---|
| ISNK20's switch opens for 5 us and recloses | 31%, 24%, 29% | 2.8 us, 2.6 us, 3.2 us |
| ISNK10's pin pulled from mid-window to 0 V for 10 us and back | 26%, 21%, 28% | 2.4 us, 2.3 us, 2.8 us |
| ISNK10's pin pulled to 0 V through a near short for 10 us and back | 29%, 27%, 30% | 2.4 us, 2.3 us, 2.8 us |
| ISRC20's pin pulled to VDD for 10 us and back | 0.032%, 0.026%, 0.033% | inside 0.1% throughout |
| ISRC20's switch opens for 5 us and recloses | 0.078%, 0.083%, 0.067% | inside 0.1% throughout |

These figures come from the sink_switch, starve, short, overload and source_switch testbenches in the same run, and the curves above show the first two. With the protection-level filter (CI run of commit 5aad875) a pin's edge moves the high-impedance VPROT, and the other outputs move by 51%, 28% and 58% on ISNK20's switch, 30%, 20% and 36% on a starve and 32%, 24% and 38% on a near short (tt, slow, fast), settling within 3.3 us. A consumer that switches or powers down its bias input must therefore allow the other outputs up to about 58% of disturbance for up to about 3.3 us. While a pin stays starved the other outputs hold their ratios. Keep the switches of the consumers closed while they convert, or switch them only while the other consumers are idle.

**Supply ripple.** The protection gates sit at VPROT, which gd_start filters from VDD through two stages of 2.25 MOhm of rhigh and 0.8 pF of cap_cmim (corner 17 kHz to 44 kHz), with a bypass that charges it at start-up. In gd_up VCOL reaches its amplifier over the PMOS well and MPS is 50 um wide, so that little VDD ripple reaches ISRC20 through capacitance. The noise testbench of the CI run of commit 5aad875 gives, at mid-window:

| Output | At 1 kHz (tt, slow, fast) | At 1 MHz (tt, slow, fast) | At 10 MHz (tt, slow, fast) |
|---|---|---|---|
| ISRC20 | 0.0013, 0.0014, 0.0025 %/V | 0.38, 0.41, 0.41 %/V | 13.2, 13.3, 13.9 %/V |
| ISNK20 | 0.0012, 0.0011, 0.0043 %/V | 0.089, 0.10, 0.073 %/V | 0.24, 0.33, 0.36 %/V |
| ISNK10 | 0.0009, 0.0011, 0.0042 %/V | 0.088, 0.090, 0.093 %/V | 0.56, 0.59, 0.52 %/V |
| ISNK5 | 0.0009, 0.0011, 0.0042 %/V | 0.064, 0.061, 0.086 %/V | 1.06, 1.03, 1.21 %/V |
| ISNK2P5 | 0.0006, 0.0013, 0.0041 %/V | 0.19, 0.18, 0.19 %/V | 3.9, 4.0, 4.1 %/V |

Before the filter (CI run of commit 35a8755) the 1 MHz figures were 0.42%/V to 4.5%/V. ISRC20 still follows VDD above 1 MHz, through its own PMOS mirror, whose gate line must follow VDD at those frequencies. Keep VDD ripple above 1 MHz low, or filter VDD, where a consumer needs ISRC20 quiet at those frequencies.

**Beyond compliance.** Each output keeps its ratio well past its window. The model testbench finds the point at which the error reaches 0.05% (the compliance edge) from the transistors at every corner, at 2.7 V and 3.6 V from -40 C to 125 C. A sunk output holds down to a pin voltage of 0.62 V to 0.84 V, and ISRC20 up to VDD-0.82 V to VDD-0.59 V, depending on the corner, supply and temperature, so the window end nearer each output's own rail has at least 0.56 V of margin. Past the edge the current falls towards zero as the pin reaches its own rail. Towards the other rail no edge is found up to the rail in the same sweeps.

## Layout

Every cell is drawn with the kit's PCells by one short script, and passes the kit's DRC and LVS. These figures are from the eight block configurations in the CI run of commit 35a8755, all SIGNOFF PASS.

| Cell | Area | DRC | LVS |
|---|---|---|---|
| gd_array | 86369 um2 | 0 errors | match |
| gd_up | 8437 um2 | 0 errors | match |
| gd_ref | 4514 um2 | 0 errors | match |
| gd_down | 3091 um2 | 0 errors | match |
| gd_div1 | 2889 um2 | 0 errors | match |
| gd_div2 | 2848 um2 | 0 errors | match |
| gd_div3 | 5156 um2 | 0 errors | match |
| gd_start | 1892 um2 | 0 errors | match |

In gd_array the 31 units form a 5 by 7 common centroid, with MH3 at the centre and every group in point-symmetric pairs, so every group's centroid lies on MNR's. A dummy unit stands at each end of every row and a row of dummy devices above and below the array. The VSS return is a TopMetal1 mesh with a via stack at every unit, and it joins VSS at one point. The largest VSS drop between two active units, computed from the drawn metal and the SG13G2 Process Specification's sheet and via resistances, is 0.65 uV at 2.5 uA a unit. In gd_up MPR and MPM are four units each in ABBA over BAAB, and MPS sits in its own n-well tied to its source. In every loop cell the amplifier's matched pairs sit side by side in the same orientation.

![gd_array layout](gd_array_layout.png)

![gd_up layout](gd_up_layout.png)

![gd_ref layout](gd_ref_layout.png)

![gd_down layout](gd_down_layout.png)

![gd_div1 layout](gd_div1_layout.png)

![gd_div2 layout](gd_div2_layout.png)

![gd_div3 layout](gd_div3_layout.png)

![gd_start layout](gd_start_layout.png)

## What was not run

- The supply current was simulated at tt only.
- The wiring between the cells is not drawn. It is simulated as estimated capacitors on the nets between the cells.
- The extraction is capacitance only. The resistance of the array's VSS return is the estimate above, and no other wire resistance was simulated.
- No antenna check runs in CI, because the sign-off command does not run antenna rules. The kit's antenna deck was run once, outside CI, on gd_array, gd_ref, gd_start, gd_down and gd_div3 while they were drawn, and found no violation. It was not run on gd_up, gd_div1 and gd_div2.
- Mismatch was simulated at tt only, with 30 fixed-seed samples. No mismatch was simulated in the block configurations.
- The full map of ratio error against supply and temperature comes from the Verilog-A model, not from transistors. On transistors the corners above and six crossing corners (`runs/crossings.txt`) were run.
