Design review
=============

The plan was reviewed before design work began, by reviewers who saw only the
requirements and the plan. A second review of the plan added cases R2-1 to
R2-3, a review of the first cut, which ran short transients of the whole
circuit, added cases C-1 to C-5, and a review of the signed-off design with
its core drawn added cases D-1 to D-4. A review of the design with every
leaf drawn and extracted added cases A-1 to A-4, and two reviews of the isolation work added cases
P-1 and P-4, I-1 to I-5 and Q-1 to Q-5. A check of the datasheet against
the circuit added case S-1. The findings of the plan reviews were
calculated from the kit's model files. The table gives the case, the fix and
the run that covers it. A run
named here is a testbench of the ``guidor`` sign-off configuration, run by
``signoff run signoff/guidor.toml`` at the tt, slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Impact ionization in the sunk series devices. At fast (ff, 3.6 V,
       125 C) with a sunk pin at 3.2 V, a series device with 2.4 V across it
       loses about 0.04% of its current to the substrate below the
       equalized node, which no loop sees.
     - blocks a row
     - A protection NMOS with its gate at VDD (VPROT, from the EN buffer)
       is stacked above every sunk series device, including the column's,
       and keeps the series device under 1.7 V.
     - ratio bench at fast, 3.6 V, top of the sink window (rows
       current_change, ratio_error, ratio_error_2p5_hot); baseline bench
       (the baseline keeps the effect)
   * - DR-2
     - Body effect on the series devices. At slow (ss, 2.7 V, -40 C) the
       NMOS series gate sits near 2.3 V and MPS's gate below the floor of
       an NMOS-input folded cascode, so either amplifier leaves saturation.
     - risks a row
     - MPS sits in its own n-well tied to its source. Series devices are
       sized for about 0.1 V of saturation voltage. The five amplifiers on
       VGN have PMOS input pairs and A_up an NMOS pair.
     - loops bench prints the smallest VDS in each amplifier's output
       branch (headroom_*_v); ratio bench at slow, 2.7 V
   * - DR-3
     - A 20 um unit misses the 2.5 uA mismatch target: a ratio sigma of
       0.38% to 0.49%, and a 30-sample estimate scatters by about 13%.
     - risks a row
     - The unit is three sg13_hv_nmos of 30 um by 10 um in series (L_eff
       30 um, about 0.25% a unit).
     - mismatch_sigma_2p5 (30 fixed-seed samples at tt); startup at every
       corner for the larger gate load on VGN
   * - DR-4
     - At slow VDD ramps to exactly 2.7 V, so the instant VDD passes
       2.7 V is never found and the start-up figure is missing.
     - risks a row
     - The clock starts at the first instant VDD reaches 2.7 V less 1 mV.
     - unit test of the settling measurement with a ramp that ends exactly
       at 2.7 V; startup at slow
   * - DR-5
     - Reclosing a sunk output's load switch returns MNM's channel charge
       to VGN and moves every other output for about 1 us.
     - minor
     - Measured and stated, not removed, because any cure puts a leaky
       path on a precision node.
     - step bench (ISNK20's switch opens for 5 us). The release run of
       2026-12-25 with every block extracted measured a worst excursion
       of 31%, 24% and 29% (tt, slow, fast) on the other outputs, and
       settling to 0.1% in 2.8 us, 2.6 us and 3.2 us, which the README
       and the datasheet's application note on load switching state.
   * - DR-6
     - At -40 C, 10 uV of VSS drop between MNR and a unit costs 0.012%,
       and extraction (C only) never sees it.
     - minor
     - Bound of 8 uV, computed from the drawn VSS wiring and the kit's
       sheet and via resistances.
     - ``layout/rules.py --vss-drop`` on the drawn gd_array, every unit on
       VGN at 2.5 uA, held by the project row vss_drop in the gd_array
       configuration
   * - DR-7
     - The supply budget left out the folding branches of the folded
       cascodes: about 260 uA, not 170 uA.
     - minor
     - Budget restated at 260 uA against the 400 uA limit.
     - supply bench (row supply_current)
   * - R2-1
     - No bench takes EN low, so power-down and restart by EN could ship
       broken, and a kick triggered only by the VDD ramp would pass.
     - risks a row
     - The start-up bench holds VDD, takes EN low for 20 us and high
       again. It judges the settling after the EN edge by the same row,
       and fails when the VDD current while disabled exceeds 1 uA or a
       pin current exceeds 10 nA. The start-up cell has no kick. It holds
       every series device off while EN is low and releases them with the
       bias when EN rises, so the ramp and the EN edge start the loops
       through the same path.
     - startup bench (two settle_us figures, idd_off_ua, pin_off_na)
   * - R2-2
     - Settling was measured against each output's own final value, so an
       output stuck at a wrong current (a kick that never releases) would
       pass.
     - risks a row
     - Each output's expected final value is taken from the enabled DC
       solution at the same corner and bench voltage, and the settling
       measurement fails when the end of the record lies outside the band.
     - startup and step benches; unit tests of the settling measurement
   * - R2-3
     - err_2p5_pct was defined only as the signed mid-window error, which
       would let a -0.3% error at 125 C pass the hot row.
     - risks a row
     - The ratio bench's err_2p5_pct is the largest absolute error of
       ISNK2P5 over the whole window at both supply ends. The signed
       mid-window value is printed by the match bench only.
     - ratio bench (row ratio_error_2p5_hot); unit tests of the ratio
       measurement
   * - C-1
     - The reference arrives late (VDD ramps with EN high and no
       reference, 20 uA steps on at 30 us) or is interrupted for 10 us.
       The circuit recovered in the review's transients, but no testbench
       ran this mode.
     - holds, untested mode
     - None to the circuit.
     - startup bench, modes with the reference late and interrupted at
       every corner (reference_late_settle_us and reference_gap_settle_us,
       also judged as settle_us by the startup row). The sign-off run of
       2026-12-25 gave 3.6 us to 4.8 us and 3.4 us to 4.3 us.
   * - C-2
     - A sunk output is starved (ISNK10's bench voltage at 0 V for 10 us).
       Its amplifier winds up and its mirror drain falls to 0 V, and the
       other outputs move when the pin returns. The sourced pin held at
       VDD disturbs the sunk outputs far less.
     - minor
     - Stated with the figures of a testbench. A cure would hold a
       starved mirror drain near VGN through a catch path that only the
       amplifier's wind-up turns on, which is later work beyond the
       specification.
     - step bench, modes 3 and 4 (starve_excursion_pct,
       starve_settle_us, source_overload_excursion_pct,
       source_overload_settle_us); figures in the README
   * - C-3
     - The loops bench breaks each loop with 1 F on the mirror drain,
       which grounds the series device's source, so it may misread the
       phase margin.
     - holds (method conservative)
     - The bench is kept, and its reading was compared with a voltage
       injected in series with the amplifier's input gate.
     - ``make loop-injection`` (outside CI) on the up loop and the 2.5 uA
       loop at slow, recorded in runs/loop_injection.txt and quoted in
       the design notes
   * - C-4
     - No bench printed the IREF pin voltage or the absolute output
       currents, and the README quoted a pin voltage from runs that are
       not in the project.
     - minor (documentation)
     - The ratio bench prints V(IREF) and every pin current at mid-window
       at every corner, and the README quotes them and says that every
       output follows the pin current.
     - ratio bench (iref_pin_v, iref_pin_ua and one figure for each
       output)
   * - C-5
     - Reclosing ISNK20's switch moves every other output by about 35%
       for about 3 us. The cause is MNM's channel charge at VDS near zero,
       returned to VGN, with a short glitch on the shared protection-gate
       node.
     - minor
     - As C-2. Stated, with the cure as later work.
     - step bench (switch_excursion_pct, reclose_settle_us); figures in
       the README
   * - D-1
     - Only MNR and MH1 sat in the common-centroid array. MNM, MNC, MH2 and
       MH3 mirrored MNR from other cells, through VSS returns and across
       gradients that nothing bounded. At slow, 2.7 V, about 1.15 ohm in
       gd_ref's own VSS return (some 100 um of a 10 um Metal1 line) breaks
       the 0.05% limit on ISRC20.
     - risks a row (in silicon)
     - Every unit on VGN moved into one drawn array, gd_array: a 5 by 7
       common centroid with MH3 at the centre and every group in
       point-symmetric pairs, dummies along every edge, and one source mesh
       that carries only the units' currents and joins VSS at one point.
       Every other block is drawn too.
     - gd_array configuration: rows vss_drop (largest drop between the
       sources of two active units, every unit at 2.5 uA, at most 8 uV)
       and centroid_offset (largest distance in x or y between MNR's
       centroid and any other group's, at most 2 um); every whole-circuit
       testbench of the guidor configuration on the extracted array and
       cells
   * - D-2
     - The model-agreement row could not tell a good model from an empty
       one, and the comparison took ratio error only at 2.7 V and 3.6 V,
       so the held-out point at 3.15 V and 0 C added only to the edges.
     - minor
     - The model testbench compares ratio error at every held-out point,
       and prints the largest difference in each output's current between
       the model and the transistors on those points.
     - model testbench, project row model_current (at most 0.1% of the
       output's current, every corner); unit tests of the comparison with
       an error planted at 3.15 V and 0 C only
   * - D-3
     - The ratio script accepted any table of three points or more without
       checking that the sweep reached both window ends, and the loop
       script took a glob, so a missing loop table lowered the count.
     - minor
     - The ratio script requires every point of the sweep and both bench
       voltages across their whole window at the run's VDD. The loop script
       names every table it expects (each loop at each position).
     - unit tests: a sweep short of each window end, a missing point, a
       missing loop table; each must fail
   * - D-4
     - No noise or supply-rejection figure existed, though the outputs
       bias ADC and DAC inputs.
     - minor (datasheet)
     - A noise testbench prints each output's rms noise current from 1 Hz
       to 10 MHz and its current change per volt of VDD at 1 kHz and
       1 MHz. The datasheet states them with their cause.
     - noise testbench at tt, slow and fast (project rows output_noise, at
       most 0.1% rms, and supply_rejection, at most 0.01%/V at 1 kHz)
   * - A-1
     - The noise row had little real margin. At fast ISNK2P5 gave 0.0945%
       against 0.1%, 94% of it between 1 MHz and 10 MHz, with the density
       still rising at 10 MHz and 30 MHz, and 100 fF more on MD3 gave
       0.0997%. Closed-loop peaking of the 2.5 uA loop was suspected.
     - risks a row
     - Voltage injection at fast showed 84 deg and no peaking, and the
       transfer from MH3's drain current to the pin peaks at 1.03. The rise
       is MH3's own channel noise, and the part that grows with MD3's wire
       is the amplifier's noise through MD's capacitance. gd_div3's Cc was
       tripled to 4.5 pF. The loops testbench now injects at each
       amplifier's input gate, so that it sees the mirror drain's load, and
       it and the noise testbench run with every mirror drain's wire at
       three times its estimate. The noise testbench prints 10 MHz to
       100 MHz too.
     - loops testbench (phase_margin) and noise testbench (output_noise)
       at tt, slow and fast with md_wire = 3; ``make loop-injection``
       (``runs/loop_injection.txt`` and ``runs/loop_injection_cc_1p5pf.txt``)
   * - A-2
     - The block ratio rows cannot tell a working equalization loop from a
       cascode. gd_div2's block testbench at tt with its series gate held
       at its own mid-window DC value, a loop with no gain, gave 0.0026%,
       inside the 0.05% row by 20 times, and 100 mV in series with the
       amplifier's VGN input still passed (0.0497%). The other block
       testbenches are built alike.
     - risks a row
     - Every loop cell's ratio testbench and the whole circuit's ratio
       testbench print the largest difference between each mirror drain
       and its loop's reference (VGN, or VCOL for the up loop) over the
       whole sweep, held by project rows of at most 1 mV at both supply
       ends and every corner. A planted fault wires gd_div2's series gate
       to the amplifier's tail node, in the schematic and the layout alike.
     - rows up_drain_offset, column_drain_offset, down_drain_offset,
       div1_drain_offset, div2_drain_offset and div3_drain_offset in the
       block configurations and drain_offset in the guidor configuration,
       at tt, slow and fast; the planted fault div2_gate_on_tail in the
       gd_div2 configuration, which must fail div2_drain_offset
   * - A-3
     - VDD ripple reaches the outputs through the protection gates, which
       the EN buffer drove straight to VDD, and ISRC20 also through the
       capacitance from VCOL, MD and GUP to quiet nodes. The noise
       testbench gave 0.42%/V to 4.5%/V at 1 MHz over the outputs and
       corners, ISRC20 1.82%/V at tt.
     - minor
     - VPROT is VDD through a two-stage rhigh and cap_cmim filter in
       gd_start, with a bypass that charges it at start-up. In gd_up VCOL
       runs over the PMOS well and MPS is half as wide, and in gd_ref MNCP
       is half as large.
     - noise testbench at tt, slow and fast (project row
       supply_rejection_1mhz, at most 0.5%/V at 1 MHz); startup, enable,
       reference_late and reference_gap testbenches; loops testbench
   * - A-4
     - The README's two commands failed on a fresh Debian 13 machine.
       ``make`` installed the pinned packages with the system's ``python3
       -m pip``, which Debian's Python refuses outside a virtual environment
       (externally managed environment). CI passed only because another
       Python came first on PATH.
     - blocks set-up
     - ``make`` creates a virtual environment in ``build/venv`` with
       ``python3 -m venv``, installs ``requirements.txt`` into it, and runs
       every script, layout script and test through it. Where make calls
       signoff it puts ``build/venv/bin`` first on PATH, so the testbenches'
       scripts and the faults' builds run in it too. ``.ci/run`` installs
       python3 and python3-venv with apt.
     - ``make`` and ``.ci/run`` from a clean clone with
       PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME; the README
       names the runs
   * - P-1
     - A catch path alone cannot hold a starved mirror drain, because the
       wound-up series device and the protection device tie MD to the pin.
     - blocks the isolation rows
     - The pin path opens while the loop is caught, and the catch is limited
       to about 1.2 times the copy. Both isolation cuts did this; neither is
       in the product (design notes, sections on isolation between outputs).
     - starve and short testbenches (starve_isolation, short_isolation,
       starved_pin_sourcing, shorted_pin_sourcing), open in signoff/pending
   * - P-4
     - A catch leakage of 0.12 nA is 0.038% of a 0.3125 uA copy.
     - risks the six-bit 125 C row
     - Catch leakage at most 0.005% of each output's copy at fast; the
       continuous cut leaked 0.0001% (schematics).
     - catch_leak testbench (catch_leakage), open in signoff/pending
   * - I-1
     - The latch cut had two DC solutions over 190 mV of bench voltage and
       oscillated with its source parked above the trip through 10 kOhm.
     - blocks the model rows
     - Continuous control with no latch. The continuous cut's block sweeps
       down and up agreed to 0.0002% of the copy where they finished, but
       ngspice needed stepping at several points, and the model testbench
       fell back to a transient operating point; it was taken out.
     - opening testbenches of the continuous cut (commit e24bd9f); not in the
       product
   * - I-2
     - On release the latch cut disarmed the catch 8 ns before its pin path
       closed, so MD fell 168 mV and the pin sourced 66 uA.
     - risks the isolation rows
     - The pin path closes before the catch lets go; the continuous cut
       pulled the follower's gate down slowly for this.
     - no release case has been run on a cut in the product
   * - I-3
     - The near short was held near 2% by the protection device's gate charge
       and the detector's delay.
     - blocks the near-short row
     - A small switch between the protection device and SD, and a fast turn-
       off. The continuous cut gave 0.60% on schematics and 7.1% drawn.
     - short testbench (short_isolation), open in signoff/pending
   * - I-4
     - The catch's standing current would break the supply row with every
       mode.
     - blocks the supply row with the modes
     - At most 10 uA a loop for the catch, its levels and its control. The
       continuous cut drew 4.5 uA a loop (152 uA at tt in all).
     - supply testbench (supply_current)
   * - I-5
     - No testbench exercised a pin parked in the band where its path opens,
       nor the release.
     - risks rows passing on paper
     - A parked-pin event and slow ramps. The continuous cut added a ramp
       through the opening from 10 kOhm (park testbench); not in the product.
     - not in the product
   * - Q-1
     - An always-armed catch conducts inside the window, up to 4% of a copy
       at slow and 125 C.
     - blocks the ratio rows
     - The catch arms only from the pin side below the window. The continuous
       cut's catch carried at most 0.00005% of a copy over the window's
       bottom 0.3 V.
     - catch sweeps of the continuous cut; not in the product
   * - Q-2
     - The pin-path control is a feedback loop of its own and oscillated
       through 10 kOhm and 100 kOhm.
     - blocks the near-short and parked-band rows
     - A slow, compensated regulation and a fast large-signal turn-off. The
       continuous cut's ramp through 10 kOhm stopped with a time step too
       small at fast once its trip was raised.
     - no loop-gain run of the control yet
   * - Q-3
     - Each starve sources the charge of SD's capacitor, 0.37 pC to 0.50 pC.
     - risks the starved-pin rows
     - At most 1 pC an event; the continuous cut sourced 0.25 pC at most.
     - not in the product
   * - Q-4
     - The supply plan left out the comparators, and the slow step deck took
       11.1 minutes.
     - risks the supply row and CI time
     - The step deck is split into one testbench an event, and the supply
       budget is about 14 uA a loop.
     - the event testbenches (sink_switch, starve, short, overload,
       source_switch), and the time of each configuration that make test
       prints
   * - Q-5
     - A 1 V falling step inside the window opened the reviewer's switch for
       126 ns.
     - minor (stretch row)
     - The switch opens only while the catch is armed; the continuous cut's
       outputs dropped below half their copy for 13 ns at most on the step
       down.
     - not in the product
   * - S-1
     - The step figure predated the protection-level filter. A step from
       the window's bottom lifts VPROT above VDD and settles more slowly.
     - minor (stretch row)
     - Figure re-measured, placement stated.
     - step testbench (step_settle), which starts at the bottom only at
       2.7 V
