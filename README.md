# GUIDOR

GUIDOR is a precision binary current distributor for a mixed-signal microcontroller on IHP SG13G2. It takes one 20 uA reference current and gives one sourced 20 uA copy and sunk copies of 20, 10, 5 and 2.5 uA, each with a systematic ratio error of at most 0.05% over its compliance window, a supply of 2.7 V to 3.6 V and a temperature of -40 C to 125 C. It has no trim.

Ordinary and cascode mirrors follow their drain voltage through channel-length modulation, and their sourced and sunk copies err differently. GUIDOR removes that error by floating-drain equalization. A single-stage loop amplifier holds the drain of each mirror device at the VGS of its diode-connected reference, acting through a series output device, so that every mirror device works at exactly its reference's VDS. The reference current lands on MNR, a diode of eight identical units, and every sunk copy is a group of the same unit on MNR's gate (8, 4, 2 and 1 units), so each ratio is a count of identical devices. The technique follows Secareanu and Friedman, "A High Precision CMOS Current Mirror / Divider" (Section II).

Every device is an sg13_hv MOSFET and every compensation capacitor a cap_cmim.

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

Every figure below was made by `signoff run signoff/guidor.toml` on 2026-12-25 on the schematic netlists (every block as transistors, with estimated wire loads, nothing drawn or extracted yet). The testbench wraps the whole circuit with the reference source (20 uA with 1 MOhm and 2 pF), an enable driven through 1 kOhm, and for each output a closed hv transmission gate to 5 pF and 1 kOhm to the bench voltage. Corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, passives and bipolars wcs) and fast (ff, 3.6 V, 125 C, bcs). The ratio rows also run at 2.7 V and 3.6 V at every corner, and the 2.5 uA output at 125 C. Each ratio sweep runs the bench voltages 0.1 V past both ends of the window, so that the pin covers the whole window behind its switch.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Systematic ratio error, every output, tt | at most 0.05% | 0.00013% | tt | met on the schematic |
| Systematic ratio error, every output, every corner and supply | at most 0.05% | 0.00051% | fast, 3.6 V | met on the schematic |
| Ratio error of the 2.5 uA output at 125 C | at most 0.05% | 0.00031% | fast, 3.6 V | met on the schematic |
| Output current change across the window | at most 0.02%/V | 0.000087%/V | fast, 3.6 V | met on the schematic |
| Ratio error sigma of the 2.5 uA output, 30 fixed-seed samples | at most 0.5% | 0.23% | tt | met on the schematic |
| Phase margin of each loop with its load | at least 50 deg | 77.0 deg | fast | met on the schematic |
| Start-up after a 10 us VDD ramp, and after EN returns high | at most 20 us | 3.43 us | fast | met on the schematic |
| Supply current at tt | at most 400 uA | 134 uA | tt | met on the schematic |
| Baseline cascode mirror error over GUIDOR's | at least 1 | 17.5 | fast, 2.7 V | met on the schematic |
| Model against transistors | within 0.02% | | | not built yet (pending) |
| Stretch: systematic ratio error | at most 0.01% | 0.00051% | fast, 3.6 V | met on the schematic |
| Stretch: settling after a 1 V output step | at most 2 us | 0.14 us | fast | met on the schematic |
| Recovery from every amplifier output and mirror drain at a rail | at most 0.05% | 0.00051% | fast | met on the schematic |
| VDD current with EN low | at most 1 uA | 0.017 uA | fast | met on the schematic |
| Output pin current with EN low | at most 10 nA | 2.5 nA | fast | met on the schematic |

The step testbench steps every bench voltage by 1 V, or across the whole window where it is narrower (0.9 V at 2.7 V). When one sunk output's load switch opens for 5 us and closes again, the other outputs move by up to 35% and settle to 0.1% within 2.7 us of the reclosure at tt (24% and 2.5 us at slow, 33% and 3.2 us at fast, from the same sign-off run's `step` testbench, figures `switch_excursion_pct` and `reclose_settle_us`). This is the channel charge of MNM returned to VGN, and it is stated rather than removed, because any cure would put a leaky path on a precision node.

The sign-off verdict is SIGNOFF OPEN. The rows and parts not built yet are listed in `signoff/pending`, which every run prints. They are the Verilog-A model and its row, the drawn cells gd_up and gd_div1 with their extracted runs, the planted faults and the datasheet.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 2.7 V to 3.6 V |
| VSS | ground | |
| EN | input | High enables. VDD-level CMOS |
| IREF | input | 20 uA sunk into the IP. The pin sits at the VGS of MNR, 0.69 V at fast to 0.89 V at slow (scratch ngspice runs of one unit at 2.5 uA, not a project testbench) |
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
| IHP SG13G2 PDK under `$PDK_ROOT` | Device models and xschem symbols |
| Python 3 with numpy and pytest | Measurement scripts and their tests |

## Commands

```
make          # netlist every cell and run every testbench once at tt
make test     # the measurement tests, then signoff run on each configuration in signoff/
```

`make crossings` runs the ratio, loops and startup testbenches at corners that cross the specification's ranges (slow process hot, fast process cold, fast and hot at 2.7 V, slow and cold at 3.6 V, and passives of the opposite corner). It is not part of CI, and it records what it printed, failures too, in `runs/crossings.txt`. Its run of 2026-12-25 met every row at all six corners, with a worst ratio error of 0.00051%, a worst phase margin of 76.5 deg and a worst start-up of 3.50 us.

## Repository

| Path | Contents |
|---|---|
| `cells/` | Device lists of the leaf cells, one file a cell, with the reason for each size |
| `xschem/` | The leaf schematics, written from `cells/` by `tools/mksch.py` |
| `spice/guidor.sp` | The top level, hand-written |
| `spice/gd_baseline.sp` | The baseline cascode mirror, written by `tools/mkbaseline.py` |
| `benches/` | ngspice testbenches and the fixture that they share |
| `scripts/` | Measurement scripts that the testbenches call |
| `tests/` | pytest tests of the measurement scripts |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `crossings/` | The configuration for `make crossings` |
| `runs/` | Recorded results of the longer runs, written by their make targets |
| `doc/` | The design review table and the design notes |
