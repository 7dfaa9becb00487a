# GUIDOR precision binary current distributor

GUIDOR copies one 20 uA reference current into one sourced 20 uA output and four sunk outputs of 20, 10, 5 and 2.5 uA, for the DAC and ADC bias inputs of a mixed-signal microcontroller on IHP SG13G2. Each copy keeps a systematic ratio error of at most 0.05% anywhere in its compliance window, from 2.7 V to 3.6 V and from -40 C to 125 C, without trim.

Each mirror device in GUIDOR works at exactly the drain voltage of its diode-connected reference. A single-stage loop amplifier holds the mirror drain at the reference's VGS through a series output device (floating-drain equalization), so channel-length modulation cancels and the ratio no longer follows the output voltage, the supply or the polarity of the copy. Every sunk copy is a group of identical units on the gate of the reference diode MNR, so each ratio is a count of devices.

## Features

- Ratio error of every output at most 0.00051% over the window, the corners and both supply ends (transistors, with the core drawn and extracted)
- Output current change across the window at most 0.00009%/V
- Ratio error sigma of the 2.5 uA output 0.24% from mismatch, untrimmed
- Phase margin of every loop 78 deg or more with its load
- Start-up within 2.5 us of VDD reaching 2.7 V, and within 4.9 us of a late reference arriving
- 134 uA from VDD at 3.3 V and 27 C, 0.015 uA or less with EN low
- sg13_hv devices only, cap_cmim compensation, no trim and no clock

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

A unit (U) is three sg13_hv_nmos of 30 um by 10 um in series. The protection device above each sunk series device keeps the series device under 1.7 V, which keeps its impact-ionization current, which no loop sees, out of the output. The schematics of the seven cells are in `doc/schematics/`.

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

Every figure in this section was made by `signoff run signoff/guidor.toml` on 2026-12-25, which gave SIGNOFF PASS. That run simulates the whole circuit as transistors in ngspice, with gd_up and gd_div1 from their drawn and extracted layouts (capacitance only) and every other cell from its schematic with estimated wire loads. Its testbenches load each output through a closed hv transmission gate, 5 pF and 1 kOhm to the bench voltage. Min and Max are taken over the corners tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C) and fast (ff, 3.6 V, 125 C), with the ratio rows also at 2.7 V and 3.6 V at every corner and at 125 C. Typ is tt at 3.3 V and 27 C. The ratio error is I_k / (n_k x I(IREF)) - 1, with I(IREF) the current measured at the pin, and each ratio figure is the largest absolute error over the output's whole window.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Ratio error, ISRC20 | whole window | 0.000016 | 0.00013 | 0.00051 | % |
| Ratio error, ISNK20 | whole window | 0.0000004 | 0.000031 | 0.00030 | % |
| Ratio error, ISNK10 | whole window | 0.0000004 | 0.000031 | 0.00030 | % |
| Ratio error, ISNK5 | whole window | 0.0000004 | 0.000031 | 0.00030 | % |
| Ratio error, ISNK2P5 | whole window | 0.0000005 | 0.000031 | 0.00031 | % |
| Output current change across the window | every output | | 0.0000007 | 0.000087 | %/V |
| Ratio error sigma, ISRC20 | tt, mid-window, 30 mismatch samples | | 0.245 | | % |
| Ratio error sigma, ISNK20 | tt, mid-window, 30 mismatch samples | | 0.104 | | % |
| Ratio error sigma, ISNK10 | tt, mid-window, 30 mismatch samples | | 0.135 | | % |
| Ratio error sigma, ISNK5 | tt, mid-window, 30 mismatch samples | | 0.144 | | % |
| Ratio error sigma, ISNK2P5 | tt, mid-window, 30 mismatch samples | | 0.245 | | % |
| IREF pin voltage | 20 uA source with 1 MOhm | 0.677 | 0.795 | 0.884 | V |
| Current reaching the IREF pin | 20 uA source with 1 MOhm | 18.86 | 19.21 | 19.39 | uA |
| Phase margin of each loop | window ends and middle | 77.8 | | 84.2 | deg |
| Unity-gain frequency of each loop | | 1.09 | | 1.51 | MHz |
| DC loop gain | | 67.6 | | 81.0 | dB |
| Start-up after a 10 us VDD ramp, to 0.5% | from VDD reaching 2.7 V | | 1.8 | 2.5 | us |
| Restart after EN returns high, to 0.5% | | 3.0 | 3.1 | 3.4 | us |
| Settling after a 1 V output step, to 0.1% | | 0.069 | 0.077 | 0.098 | us |
| Supply current | tt, 3.3 V, 27 C only | | 134 | | uA |
| VDD current with EN low | | 0.0022 | 0.0030 | 0.015 | uA |
| Output pin current with EN low | | | 0.0025 | 2.3 | nA |
| Worst error of a plain cascode mirror of the same devices over GUIDOR's | same sweep, 2.7 V and 3.6 V | 17.5 | | 12878 | x |

The supply current was simulated at tt only, because the specification states it there. The mismatch samples use fixed seeds at tt, so each sigma is an estimate from 30 samples, which scatters by about 13%. The model bench in the same run gave a largest difference of 0.00016% in ratio error between the Verilog-A model and the transistors at tt, on points that the fit did not use, and compliance edges within 3.2 mV of the transistors' at every corner.

## Typical performance curves

Each curve below was drawn by `make plots` (`scripts/plots.py`) from the folders of the same sign-off run, except the model map, which comes from `make model-map` (`runs/model_map.txt`).

![Ratio error against bench voltage](plots/ratio_error.png)

Ratio error of each output against its bench voltage at each corner, at 3.6 V (solid) and 2.7 V (dashed). Transistors, core extracted, ratio testbench.

![Output current past the window](plots/compliance.png)

Each output as a share of its nominal copy of I(IREF), with the pin taken from its own rail to the other, at 2.7 V and 27 C. The shaded band is the window. Transistors (solid) and the fitted Verilog-A model (dashed), model testbench.

![Mismatch histogram](plots/mismatch_2p5.png)

Ratio error of ISNK2P5 over 30 fixed-seed mismatch samples at tt, mid-window. Transistors, core extracted, match testbench.

![Loop gain](plots/loop_gain.png)

Loop gain of each of the six loops at tt, mid-window. Transistors, core extracted, loops testbench (each loop broken for AC at its mirror drain).

![Start-up](plots/startup.png)

Every output against its DC value at tt after the VDD ramp and after EN returns high. Transistors, core extracted, startup testbench.

![Step and reclosure](plots/step.png)

Every output after a 1 V step of every bench voltage, and the other outputs while ISNK20's load switch opens for 5 us, at tt. Transistors, core extracted, step testbench.

![Model map](plots/model_map.png)

Worst ratio error in the window against temperature, from the Verilog-A model fitted at each corner. Model only.

## Operating modes

**Enabled.** With EN high every loop runs and the outputs follow I(IREF). GUIDOR starts by itself after the VDD ramp and needs no kick, because no loop has a dead or latched state while the reference is present.

**Power-down.** With EN low every series device is held off, the amplifier bias is off and the outputs are high impedance (2.3 nA or less). MNR still sinks the reference, so the IREF pin stays at its VGS and the source never floats. VDD draws 0.015 uA or less.

**Start-up and restart.** After VDD reaches 2.7 V the outputs are within 0.5% of their final values in 2.5 us or less. After EN returns high they are within 0.5% in 3.4 us or less. Both restarts overshoot for about 2 us (see the start-up curves), because the mirror drains rise from 0 V and couple charge into VGN, which every output shares.

**Reference late or interrupted.** If VDD comes up with EN high and no reference, and the reference arrives at 30 us, the outputs are within 0.5% 4.6 us later at tt (3.6 us to 4.8 us over the corners). After a 10 us interruption of the reference they are within 0.5% 3.4 us to 4.3 us after it returns.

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
| ISNK20's switch opens for 5 us and recloses | 36%, 25%, 34% | 2.7 us, 2.5 us, 3.2 us |
| ISNK10's pin pulled from mid-window to 0 V for 10 us and back | 10.1%, 9.8%, 9.7% | 2.4 us, 2.3 us, 2.7 us |
| ISRC20's pin pulled to VDD for 10 us and back | 0.037%, 0.030%, 0.035% | inside 0.1% throughout |

A consumer that switches or powers down its bias input must therefore allow the other outputs up to about 36% of disturbance for up to about 3.2 us. While a pin stays starved the other outputs hold their ratios. Keep the switches of the consumers closed while they convert, or switch them only while the other consumers are idle.

**Beyond compliance.** Each output keeps its ratio well past its window. The model testbench finds the point at which the error reaches 0.05% (the compliance edge) from the transistors at every corner, at 2.7 V and 3.6 V from -40 C to 125 C. A sunk output holds down to a pin voltage of 0.62 V to 0.84 V, and ISRC20 up to VDD-0.82 V to VDD-0.59 V, depending on the corner, supply and temperature, so the window end nearer each output's own rail has at least 0.56 V of margin. Past the edge the current falls towards zero as the pin reaches its own rail. Towards the other rail the error stays within 0.0005% up to the rail in the same sweeps.

## Layout

gd_up and gd_div1, the up loop and the reference with the first divider stage, are drawn and extracted. The other cells are schematics.

| Cell | Area | DRC | LVS |
|---|---|---|---|
| gd_up | 8437 um2 | 0 errors | match |
| gd_div1 | 43673 um2 | 0 errors | match |

In gd_div1 the eight units of MNR and the four of MH1 form one common-centroid array with a dummy unit at each end of every row, and the VSS return is a TopMetal1 mesh with a via stack at every unit. The VSS drop between units, computed from the drawn metal and the SG13G2 Process Specification's sheet and via resistances, is 0.24 uV at 2.5 uA a unit. In gd_up MPR and MPM are four units each in ABBA over BAAB, and MPS sits in its own n-well tied to its source. These figures are from `signoff run` on signoff/gd_up.toml and signoff/gd_div1.toml on 2026-12-25, both SIGNOFF PASS.

![gd_div1 layout](gd_div1_layout.png)

![gd_up layout](gd_up_layout.png)

## What was not run

- The supply current was simulated at tt only.
- gd_ref, gd_start, gd_down, gd_div2 and gd_div3 are not drawn. They are simulated from their schematics with estimated wire loads.
- The extraction is capacitance only. The resistance of the VSS return of gd_div1 is the estimate above, and no other wire resistance was simulated.
- No noise analysis was run.
- No antenna check was run, because the sign-off command does not run antenna rules on these cells.
- Mismatch was simulated at tt only, with 30 fixed-seed samples. No mismatch was simulated in the block configurations of gd_up and gd_div1.
- The full map of ratio error against supply and temperature comes from the Verilog-A model, not from transistors. On transistors the corners above and six crossing corners (`runs/crossings.txt`) were run.
