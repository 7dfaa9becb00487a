Design notes
============

Each note records a failure met while designing GUIDOR, its cause and its
fix. Unless a note names a testbench, a make target or a script of the
project, its figures come from scratch ngspice testbenches that were run on
the cells' netlists while the cells were designed, with ideal sources
standing in for the neighbouring cells. Those scratch testbenches are not
kept in the project.

Dead and latched states
-----------------------

Every loop was started with its amplifier output at each rail, with its
mirror drain free, at VSS or at VDD, at the tt, slow and fast corners. Every
loop recovered by itself, and DC runs started from ``.nodeset`` values at
either rail all converged to the one correct operating point. The ``rails``
testbench repeats this on the whole circuit in CI: it holds every amplifier
output and every mirror drain at a rail in the initial operating point,
releases them, and judges the ratio error 40 us later (row
``rail_recovery``). No loop has a dead or latched state while VGN and the
bias are alive, so no kick is needed to resolve one.

The start-up cell therefore holds every series device off while EN is low
(NMOS series gates at VSS, the gate of MPS at VDD) and releases them when EN
rises, together with the bias. The first cut also had a 74 fF cap_cmim from
the buffered enable to every amplifier output as a kick. The ``startup``
testbench (``signoff sim signoff/guidor.toml startup --corner slow``) gave
2.974 us with them and 2.973 us on a copy without them, so they were taken
out. The restart is limited instead by VGN. When the six loops turn on at
once, their mirror drains rise from 0 V to VGN and couple charge into it, so
every output overshoots by about 40% and recovers with MNR's time constant
of about 0.46 us (the mechanism of review case DR-5).

Amplifiers on VGN
-----------------

Input pair wells at VDD
  With the PMOS input pair's wells at VDD, body effect raised VT to 1.2 V and
  VSG to 1.6 V to 2.2 V, which left the tail no headroom at slow (2.7 V,
  -40 C). The wells are tied to the tail node, which brings VT to 0.69 V and
  leaves the tail 0.6 V of margin.

Input pair too narrow
  A 2 um by 10 um pair gave gm near 5 uS and put the loop's unity gain near
  0.4 MHz, below the 0.5 MHz to 3 MHz budget. The pair is 10 um by 4 um (gm
  near 17 uS), which with 1.5 pF of Cc gives 1.2 MHz to 1.5 MHz.

Protection device too weak
  A 4 um by 4 um protection NMOS passes only about 13 uA in triode at slow
  with the pin at 1.4 V. It is 12 um by 4 um for the 20 uA loops, scaled with
  current for the others, and still holds the series device to 1.53 V at
  3.6 V with the pin at 3.2 V.

Bias current low
  The 4 um by 2 um device on VGN that starts the bias chain gave 4.3 uA
  instead of 5 uA, because a short device's threshold differs from that of
  the 30 um unit. It is 4.7 um by 2 um, giving 5.03 uA at tt and 4.82 uA to
  5.25 uA over the corners.

Folding sinks
  The folding sinks are exact copies of the 8 um by 4 um VBN device, whose
  saturation voltage is 0.19 V to 0.26 V at 5 uA, above the 0.15 V aimed at
  for output-branch devices. This is not changed. The sinks sit on the low
  side of the branch, 0.8 V below the lowest series gate, and keep 0.2 V of
  margin at slow.

Up-mirror amplifier
-------------------

Folding sources from VBP
  Copies of the VBP device as folding sources had a saturation voltage of
  0.196 V at slow. They are now a separate 32 um by 2 um mirror fed by a
  copy of VBN, at 0.124 V, for 5 uA more supply current.

Cascode mirror near triode at fast
  MNC1 in the low-voltage cascode mirror was 8 mV from triode at fast,
  because the mirror's working window shrinks to 0.22 V at 125 C. MNC is
  20 um by 1 um and the bias diode MNVB 3.5 um by 4 um, which leaves at
  least 0.10 V on MNB1, MNB2 and MNC1 at every corner.

Testbenches
-----------

Power-down operating points
  DC operating points with the bias off gave up to 8 uA of spurious output
  current at slow, because floating nodes kept Newton's method from
  converging and ngspice went on without an error. Power-down figures are
  taken from transients (the ``startup`` testbench holds EN low for 20 us).

Initial conditions with uic
  The first ``rails`` testbench used ``uic``, and the amplifier outputs
  started at 0.12 V instead of VDD because the starting point was not a
  consistent solution. Without ``uic``, ``.ic`` holds the nodes at their rails
  in the initial operating point and releases them at time zero, which the
  testbench now checks by printing the starting voltages.

Rail-start operating point with the drawn core
  With gd_up and gd_div1 extracted, the first case of the ``rails``
  testbench at slow (every amplifier output and mirror drain held at VSS)
  found its initial operating point only through ngspice's transient
  operating point, after gmin and source stepping failed. The schematic
  netlists converge directly. Raising ``itl1``, ``gminsteps`` and
  ``srcsteps`` made it worse (the transient operating point then failed), so
  the options were left as they are. The case still recovered to 0.000016%
  ratio error 40 us after release. After the leaf schematics were redrawn,
  which lists the same devices in another order, the case converged
  directly and signoff no longer prints its note.

Rail-start hold with every leaf extracted
  With every leaf extracted, the ``.ic`` cases at slow misbehaved again. In
  a copy of the slow deck with the ``.ic`` lines, the case with the
  amplifier outputs at VDD and the drains at VSS found its operating point
  only through ngspice's transient operating point, and the case with both
  at VDD started with GDN at 1.84 V and MNM's drain at 0.88 V, 1.8 V from
  their rails. Nothing judged the start, so the recovery row was met on a
  case that never started at a rail. The testbench now holds each node at
  its rail with a B-source conductance that fades to zero over the first 10
  ns, and prints the largest start distance from a rail as
  ``rail_start_mv``, held by the project row rail_start (at most 50 mV). A
  first hold of 10 mS started two cases 63 mV and 107 mV off at slow: with a
  series device held on, its mirror drain is joined to the output pin, which
  the bench feeds with about 1 mA through 1 kOhm. At 1 S the largest start
  distance is 1.8 mV at fast (``signoff sim signoff/guidor.toml rails``,
  2026-12-25). The case with both held at VDD at slow still finds its
  operating point only through the transient operating point, which signoff
  notes; the row shows that it starts within 1.2 mV of its rails all the
  same.

Two drawings at once
  ``make -j`` on a fresh tree failed three of the eight layouts, and a
  sign-off run failed one planted fault's build: the kit's PCell library
  writes and removes fixed files under /tmp and in its own folder as each
  script loads it, so two scripts loading it at once break each other. The
  signoff fault builds run in parallel copies of the tree. Every layout
  script now runs under one machine-wide lock (``flock`` on a file under
  /tmp).

Block testbenches
  The first ratio testbenches of the drawn cells simulated them with the
  schematic gd_start, gd_ref and the other drawn cell around them, and
  signoff counted each block row as met on the schematic, so the block
  configurations failed. Each block testbench now holds its cell alone. The
  bias comes from a copy of the reference cell's bias branch in the fixture
  (``tb_bias``, fed with 5 uA), and the up loop's MPR is drained by a 20 uA
  bench source through an ammeter.

Loop gain and the 2.5 uA output's noise
---------------------------------------

The first ``loops`` testbench broke each loop with 1 F on its mirror drain.
That grounds the series device's source for AC, so the testbench never saw
the mirror drain's capacitance, the second pole of every loop. A voltage
injected in series with the amplifier's input gate keeps that load, and
at slow on the schematic netlists it gave 87.0 deg (up loop) and 85.6 deg
(2.5 uA loop) against the testbench's 79.1 deg and 84.1 deg (``make
loop-injection``, 2026-12-25). The ``loops`` testbench now is that
injection (``scripts/loop_injection.py``). It finds each amplifier's input
device as the one MOS whose gate is on the mirror drain, so it runs on the
extracted cells too, and it injects at all six loops in turn at the bottom,
middle and top of the window.

Noise that rises past the loop
  At fast the noise testbench gave ISNK2P5 0.0945% rms from 1 Hz to 10 MHz
  against the project's 0.1%, and 0.0997% with 100 fF more on every mirror
  drain (scratch runs of the noise deck on the extracted cells of the
  previous design). The density still rose at 10 MHz, and closed-loop
  peaking of the 2.5 uA loop was suspected. ``make loop-injection`` at
  fast, with MD3's wire at its estimate and at three times it, ruled that
  out (``runs/loop_injection_cc_1p5pf.txt``, gd_div3 with its 1.5 pF
  capacitor):

  .. list-table::
     :header-rows: 1

     * - MD3 wire
       - Phase margin
       - Crossover
       - MH3 drain current to pin, peak
       - at 10 MHz
       - at 30 MHz
     * - 50 fF
       - 84.2 deg
       - 1.27 MHz
       - 1.030
       - 0.982
       - 0.732
     * - 150 fF
       - 83.2 deg
       - 1.27 MHz
       - 1.044
       - 0.946
       - 0.593

  The transfer never rises more than 4.4% above one, so the loop does not
  amplify MH3's noise. ngspice's device contributions (a scratch ``.noise``
  at fast on the same netlists, 100 fF on MD3) put 74% of the 2.35 nA rms
  in MH3's own nine devices, 18% in the amplifier and 7% in the series
  device MS3. A unit is three 10 um devices in series, and above about
  1 MHz the gate capacitance of the lower two shorts their shared nodes,
  so the drain-side device's channel noise reaches the pin without their
  degeneration. That device has three times the unit's W/L, and it gives
  0.60 pA/rtHz of the 0.82 pA/rtHz at 10 MHz. A long device's distributed
  channel does the same, so this part is the mirror's own noise and sets
  about 0.086% at fast. The part that follows MD3's capacitance is the
  amplifier's. Above the loop's crossover its output noise current is
  integrated on Cc and MS3 copies it onto MD, whose capacitance draws the
  current from the pin, so it scales as C(MD)/Cc.

  The fix raises gd_div3's Cc from 1.5 pF to 4.5 pF (a 94.8 um by 31.6 um
  cap_cmim). In scratch runs with 100 fF more on every mirror drain, ISNK2P5
  gave 0.0997%, 0.0927%, 0.0911% and 0.0904% at fast with 1.5, 3, 4.5 and
  6 pF, and 0.0890% to 0.0814% at tt. Past 4.5 pF only MH3 is left. With
  4.5 pF, ``make loop-injection`` gives 88.0 deg at 0.44 MHz and 87.7 deg
  with three times the wire, and the transfer peaks at 1.010 and 1.015
  (``runs/loop_injection.txt``). The other loops keep 1.5 pF, because their
  outputs have noise to spare (ISNK5 0.066% at fast with the upper-bound
  wire).

Probe on a port
  After the units moved into gd_array, the mirror drain MD became a port of
  gd_div3, and the injection deck's ``v(xdut.xdiv3.md)`` named no vector,
  because a port takes the name of the net outside the cell; ngspice failed
  and ``make loop-injection`` recorded the failure. The injected copy of the
  cell now also holds a unity VCVS from MD to a node of its own,
  ``fed_back``, which the deck reads.

Supply ripple on the outputs
----------------------------

With every protection gate on VPROT, which the EN buffer drove straight to
VDD, ripple on VDD reached the outputs. Each protection NMOS then works as
a follower from VPROT into the drain of its series device, and the
capacitance of that node draws the ripple current from the pin. The
column's protection device MNCP does the same into VCOL, and MPM copies it
into ISRC20. The noise testbench of this change (``signoff sim
signoff/guidor.toml noise``, 2026-12-26, every leaf extracted) gave these
figures on the circuit before it and after it, each output's current
change per volt of VDD as a share of its current:

.. list-table::
   :header-rows: 1

   * - Output
     - 1 MHz before (tt, slow, fast)
     - 1 MHz after
     - 10 MHz before
     - 10 MHz after
   * - ISRC20
     - 1.82, 1.90, 1.81 %/V
     - 0.38, 0.41, 0.41 %/V
     - 18.1, 19.3, 17.4 %/V
     - 13.2, 13.3, 13.9 %/V
   * - ISNK20
     - 1.33, 1.06, 4.50 %/V
     - 0.09, 0.10, 0.07 %/V
     - 12.8, 11.5, 44.9 %/V
     - 0.24, 0.33, 0.36 %/V
   * - ISNK10
     - 1.03, 1.06, 4.36 %/V
     - 0.09, 0.09, 0.09 %/V
     - 9.6, 12.0, 43.4 %/V
     - 0.56, 0.59, 0.52 %/V
   * - ISNK5
     - 0.91, 1.05, 4.27 %/V
     - 0.06, 0.06, 0.09 %/V
     - 8.0, 12.7, 42.5 %/V
     - 1.06, 1.03, 1.21 %/V
   * - ISNK2P5
     - 0.42, 1.74, 4.10 %/V
     - 0.19, 0.18, 0.19 %/V
     - 8.4, 13.2, 44.4 %/V
     - 3.90, 3.97, 4.12 %/V

The project row supply_rejection_1mhz holds every output to 0.5%/V at
1 MHz. The other rows of the testbench did not move: the largest rms noise
is still 0.091% (fast) and the largest change at 1 kHz 0.0043%/V (fast).

VPROT filter
  gd_start now drives VPROT through two rhigh resistors of 2.25 MOhm
  (R1, R2), each with a 0.8 pF cap_cmim to VSS (C1 on the midpoint MIDDLE,
  C2 on VPROT), drawn under the capacitors. No DC current flows in the
  filter, so VPROT sits at VDD (within 0.5 uV at fast) and DR-1 keeps the
  figures it had. With EN low the buffer output DRIVE is at 0 V and VPROT
  follows it. In scratch AC runs of the same decks, VPROT keeps 0.50%,
  0.79% and 1.11% of the VDD ripple at 1 MHz (tt, slow, fast), and its
  -3 dB point lies at 25 kHz, 17 kHz and 44 kHz.

Filter too slow for a VDD ramp
  The bypass MPBYPASS joins DRIVE to VPROT with its gate on MIDDLE, so it
  conducts while MIDDLE lags DRIVE by more than a threshold and is off at
  DC and under ripple. A first scratch cut with a 1 um by 1 um bypass left
  VPROT 1.1 V below VDD at the end of the 10 us ramp at slow, and the
  outputs settled 8.6 us after VDD reached 2.7 V. MPBYPASS is 20 um by
  0.5 um. With it the drawn cell settles in 0.77 us, 3.95 us and 0 us after
  the ramp (tt, slow, fast, ``startup``), and after EN returns high in
  3.15 us, 3.03 us and 3.49 us, as before (``enable``). The reference_late
  and reference_gap figures did not change (at most 5.18 us, slow). With
  EN low, VPROT now falls over some microseconds, and the largest pin
  current in the enable testbench's window rose from 0.001 nA to 0.51 nA
  at tt and from 0.0002 nA to 0.47 nA at slow (1.3 nA at fast, against
  10 nA).

ISRC20 through capacitance
  With VPROT quiet, ISRC20 still moved by 0.92%/V to 0.97%/V at 1 MHz in
  scratch AC runs. VCOL and MD follow VDD, so every capacitance from them
  to a quiet node carries ripple current. On VCOL it adds to the current
  that MPR mirrors, on MD it is taken from the output, and the gate-drain
  capacitance of MPS carries the ripple on GUP into the pin. Removing single
  capacitors from the extracted netlists in scratch runs showed each part.
  The fix has three parts. VCOL reaches the amplifier on Metal4 over the
  PMOS well instead of on a track beside CASN under the NMOS row, which
  takes VCOL to CASN from 4.2 fF to 0.03 fF and VCOL to VSS from 14.8 fF
  to 11.6 fF. About 6 fF of what is left is MN1's gate and strap, matched
  by MN2's on MD. MNCP is 6 um by 2 um instead of 12 um by 4 um, which
  keeps MNCS at 1.54 V at fast and 3.6 V (the noise testbench's operating
  point). MPS is 50 um wide instead of
  100 um, and its VSDsat at 20 uA rises from 0.13 V to 0.15 V (tt, a DC run
  of the device alone). A 3 um by 1 um MNCP gave about 0.04%/V less, but the
  loops testbench's operating point at tt then converged only through
  ngspice's transient fallback, which the script refuses. The loops
  testbench gives 84.2 deg to 88.0 deg over the three corners, and the
  smallest headroom in the up amplifier's output branch is 0.24 V (slow).

What the extraction leaves out
  Magic's extraction has no n-well junctions. MPS's own n-well, on MD,
  has about 17 fF to the substrate by the kit's model of the n-well
  junction, which pulls ISRC20's figure the other way. A scratch AC run
  with 17 fF added on MD gave 0.30%/V, 0.27%/V and 0.35%/V (tt, slow,
  fast). VCOL runs between gd_ref and gd_up and, unlike the other shared
  lines, carries no wire estimate in ``spice/guidor.sp``. Each femtofarad from that route to VSS
  adds about 0.03%/V to ISRC20 at 1 MHz, so the route must run over VDD.

Drawn core
----------

Buried-layer notch in gd_up
  Two VDD n-well boxes of gd_up had different left edges. The kit's deck
  derives the buried layer 1 um inside every n-well, so the step left a
  1.38 um notch beside the rail tie (NBL.b). Both boxes now share one edge.

Overlapping Via1 cuts in gd_up
  The left VDD strap and the n-well tie of the PMOS row each placed a Via1 on
  the VDD track 0.3 um apart, so the cuts overlapped (V1.b). Only the tie's
  via is kept.

N-well ties along the mirror rows
  A pmosHV with no n-well tie within 20 um fails LU.a in the kit's deck.
  Ties at the ends of the 86 um mirror array left the middle units too far,
  so each mirror row of gd_up has its own n-well tie rail.

Solid TopMetal1 plane in gd_div1
  A solid 289 um by 94 um TopMetal1 VSS plane broke Slt.c.TM1, because the
  SG13G2 Layout Rules (section 7.3) ask for slits in any metal wider than
  30 um. The plane is a mesh of 20 um stripes, which keeps the VSS drop
  between units at 0.24 uV.

Wide-line check shielding
  KLayout's separation check of a metal against its own wide part reported
  nothing for two wide lines 0.2 um apart, because shielding is on by
  default and the wide part's own edges hide the neighbour. The own rule
  script passes ``shielded=False``.

Via resistance in the VSS drop
  Treating vias as ideal joins would leave out up to about 1 uV of the
  gd_div1 via stacks. The estimate models every via as a resistor sized by
  the cuts that each raster cell holds, with the cut resistances of the
  SG13G2 Process Specification (section 2.14).

Matched array and drawn blocks
------------------------------

Units outside the array
  Only MNR and MH1 shared gd_div1's common-centroid array. MNM, MNC, MH2 and
  MH3 sat in their own cells and mirrored MNR through VSS returns and across
  gradients that nothing bounded, and at slow, 2.7 V, about 1.15 ohm in
  gd_ref's own return would have broken the 0.05% limit on ISRC20 (review
  case D-1). Every unit on VGN now sits in gd_array, a 5 by 7 common
  centroid with a dummy unit at each row end and a row of dummy devices
  above and below, on one source mesh that joins VSS at one point. Each loop
  cell keeps its amplifier, series and protection devices and Cc, and takes
  its mirror drain as a port.

The same circuit before and after
  The flattened top level was compared before and after the move with
  netgen and the kit's setup file. Both were netlisted with the Makefile's
  xschem command, the old cells from the commit before the move, and the
  old top level with its cells against the new top level with gd_array. The
  dummy devices (``XMDUM*``, ``XMEDGE*``) and the estimated wire-load
  capacitors were dropped from both, every subcell was flattened with
  ``flatten class``, and ``lvs`` compared the two ``guidor`` circuits. It
  gave "Circuits match uniquely" with 209 devices and 136 nets on each side.
  This was run once, outside CI.

Dummy units with open inner nodes
  The first gd_array schematic left the two inner nodes of each dummy unit
  as nets of their own, so LVS kept the 42 devices of the 14 dummy units,
  and the first layout left their inner bars open to match. Every terminal
  of a dummy is now on VSS in both, and LVS drops them as shorted dummies.

VSS pin of the array
  With the array's VSS label at the middle of its left edge the largest VSS
  drop between two active units was 1.83 uV. At the middle of the bottom
  edge, where the mesh's stripes meet the source bars most evenly, it is
  0.65 uV.

Centroid offset
  Every group's centroid lies on MNR's (0 um in x and y), so a linear
  threshold gradient gives no ratio error to first order. At the 2 um limit
  of the centroid_offset row, a gradient of 1 mV/mm would put 2 uV between
  a group's mean threshold and MNR's, about 0.0023% at the gm/I of 11.7 /V
  at slow and -40 C.

Gate area in the extraction
  Magic's extraction with the kit's rules counts each gate's area as poly to
  substrate capacitance as well, although the device model already holds
  the gate capacitance. This puts about 2.4 pF more on IREF than the array
  has (about 87 aF/um2 over the 31 units' gates). The extracted runs see VGN
  slower than it is, which is on the safe side for start-up and settling.

PMOS too far from a well tie in gd_ref
  The first gd_ref failed LU.a in the kit's deck, because the amplifier's
  PMOS pairs lay more than 20 um from an n-well tie. A well tie now sits in
  the VBP group and another between the two PMOS pairs.

Mirror drain beside VGN in gd_ref
  Running MD to the left edge of gd_ref beside VGN added about 7.5 fF of
  coupling between the two. MD's pin is on the top edge, which brought MD's
  extracted capacitance from 33 fF to 18.8 fF.

Compensation capacitor over the amplifier in gd_ref
  gd_ref's Cc sits over the amplifier's PMOS and the series device's ring,
  with its bottom plate on Metal5 at VSS shielding them, where gd_up and
  the sunk loops place Cc beside the circuit. Beside it the cell would be
  about 30 um wider (about 1000 um2).

Wiring between the blocks
  Only the blocks are drawn, so ``spice/guidor.sp`` loads the nets between
  them with estimated capacitors (150 fF on VGN, 50 fF on each mirror drain,
  100 fF on each shared bias, protection and enable line). The leaf
  schematics carry no estimated loads, because every leaf is simulated from
  its extracted layout.

Block testbenches after the move
  Each sunk loop cell and gd_ref is simulated alone, so its testbench
  stands in for the array with bench devices: eight units as a diode on the
  pin and a copy of the cell's count of units on its mirror drain
  (``tb_units`` in the fixture, each of the three series devices drawn as
  the units' fingers side by side). gd_div1's testbench holds the extracted
  gd_array itself, with the other groups' drains at a bench voltage.

Broken blocks
  Each block configuration was shown, once and outside CI, to fail when its
  block is broken. In a copy of the project each block was broken in its
  layout script and its schematic alike (LVS still matched), and its row
  was simulated on the extracted layout at tt, slow and fast.

  .. list-table::
     :header-rows: 1

     * - Configuration
       - Break
       - Row when broken (tt, slow, fast)
     * - gd_array
       - MH3's drain not joined to MD3
       - 100%, 100%, 100%
     * - gd_ref
       - the amplifier's tail gate on VDD
       - 0.35%, 100%, 0.39%
     * - gd_down
       - the amplifier's tail gate on VDD
       - 0.35%, 100%, 0.39%
     * - gd_div1, gd_div2, gd_div3
       - the amplifier's tail gate on VDD
       - 0.35%, 0.29%, 0.39%
     * - gd_start
       - the hold switches driven from EN instead of ENB
       - 14128 mV, 14228 mV, 13422 mV

  With its loop dead at slow and 2.7 V a loop cell still reads 0.034% to
  0.035%, because its mirror drain settles 61 mV below VGN and the stiff
  units at -40 C turn that into little error. Each row fails at slow from
  its 3.6 V end. The start-up cell's figure is large because the bench's
  1 uA pulls drive the unheld gates far above VDD.

Mirror drain rows
  A ratio row alone cannot tell an equalization loop from a cascode. With
  its series gate held at a fixed level near its working point, a loop cell
  keeps its mirror drain within some tens of millivolts of VGN, and the
  stiff units turn that into an error under the 0.05% limit. Each loop
  cell's ratio testbench and the whole circuit's ratio testbench therefore
  also write every mirror drain and its loop's reference node, and
  ``scripts/drain_offset.py`` prints the largest difference over every
  point of the sweep (``drain_offset_max_mv``, and one figure for each
  loop). The column loop (MDC) and the four sunk loops (MDM, MD1, MD2,
  MD3) refer to VGN, which in a block testbench is the node of the bench
  units' diode (MNR of gd_array in gd_div1's). The up loop's own MD refers
  to VCOL. Project rows hold the figure to at most 1 mV at both supply
  ends and every corner: up_drain_offset, column_drain_offset,
  down_drain_offset, div1_drain_offset, div2_drain_offset and
  div3_drain_offset in the block configurations, and drain_offset in the
  guidor configuration. gd_array has no such row, because its testbench
  holds every drain with a bench source, and neither has gd_start, which
  has no loop.

  The rows were met in ``signoff sim CONFIG ratio`` at each corner, on the
  extracted cells, when they were added. Every worst point is at 3.6 V.

  .. list-table::
     :header-rows: 1

     * - Configuration
       - tt
       - slow
       - fast
     * - gd_up
       - 0.287 mV
       - 0.250 mV
       - 0.381 mV
     * - gd_ref
       - 0.142 mV
       - 0.097 mV
       - 0.224 mV
     * - gd_down, gd_div1, gd_div2, gd_div3
       - 0.144 mV
       - 0.101 mV
       - 0.216 mV
     * - guidor, up loop
       - 0.289 mV
       - 0.251 mV
       - 0.384 mV
     * - guidor, every other loop
       - 0.142 mV
       - 0.097 mV
       - 0.223 mV

  The planted fault ``tests/faults/div2_gate_on_tail.patch`` wires gd_div2's
  series gate to the amplifier's tail node TAIL instead of to its output,
  in the schematic and the layout alike. The faulted cell still passed the
  kit's DRC and LVS (``signoff run signoff/gd_div2.toml --only drc,lvs``,
  run once outside CI). TAIL follows VGN and sits 50 mV to 90 mV above the
  series gate's working level, so MD settles 68 mV to 120 mV above VGN and
  div2_drain_offset fails at every corner. With the patch applied,
  ``signoff sim signoff/gd_div2.toml ratio`` read the ratio row
  div2_ratio_error at 0.044% and 0.048% at tt (2.7 V and 3.6 V) and 0.036%
  and 0.041% at slow, which pass, and at 0.052% and 0.055% at fast, which
  fail.

Isolation between outputs: first study
--------------------------------------

This section records a study outside the product; no cell, bench or row of
the product has changed for it yet. Each run is a scratch copy of the tt
step testbench of the release run of 2026-12-25 (every other cell
extracted), with the four sunk loop cells as schematic netlists plus the
devices under study, and only two events: ISNK20's switch open from 2 us to
7 us, and ISNK10's bench voltage at 0 V from 2 us to 12 us (a starved pin).
The clamp level VCL is an ideal source at V(IREF) plus an offset. The
figures are the other outputs' worst excursion and their settling to 0.1%,
from the project's excursion and settling scripts. Neither slow nor fast was
run.

Each sunk loop got: a clamp, an NMOS follower with its gate on VCL and its
drain on a PMOS current limit from VBP, into the node between the series and
protection devices (SD), so that a loop whose pin takes no current still
draws its copy through its own series device and holds its mirror drain at
VGN with the amplifier in control; a detector, an NMOS with its gate on the
pin against a PMOS load from VBP (about 2.5 uA), with a little hysteresis;
and a protection-gate branch of its own, which the detector pulls low.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Switch open and reclosed
     - ISNK10 starved
   * - Base
     - none (schematic loop cells)
     - 31.8%, 2.77 us
     - 26.2%, 2.42 us
   * - 1
     - protection-gate branch fed from the shared VPROT; VCL at VGN + 0.9 V;
       limit 2.4 times the copy
     - 66.8%, 1.81 us
     - 69.2%, 1.18 us
   * - 2
     - VCL at VGN + 1.2 V
     - 47.7%, 0.19 us
     - 65.8%, 0.04 us
   * - 3
     - branch as NOR(detector, ENB) from VDD; detector NMOS 2 um by 8 um
     - 5.7%, 0.17 us
     - 10.5%, 0.03 us
   * - 4
     - limit 1.2 times the copy; limit and detector load at L = 1 um
     - 2.45%, 0.14 us
     - 16.6%, 0.03 us
   * - 5
     - limit and detector on a PMOS bias line of their own
     - 4.7%, 0.13 us
     - 18.3%, 0.03 us
   * - 6
     - as 4, with 2 pF on VCN and on VCP
     - 2.45%, 0.14 us
     - 16.8%, 0.03 us
   * - 7
     - as 4, detector at four times the current
     - 5.0%, 0.12 us
     - 19.8%, 0.10 us

What each run showed:

Clamp too low (run 1)
  At VGN + 0.9 V the follower held SD at 0.72 V, below VGN, so the loop
  wound up with the mirror drain at 0.72 V, and on reclosure the drain
  jumped to 1.5 V through the fully-on series device. At VGN + 1.2 V the
  mirror drain stayed within 15 mV of VGN through the whole open switch, and
  the amplifier never wound up.

Shared protection-gate node (runs 1 and 2)
  Each loop's branch recharged its protection gate from the shared VPROT,
  which dipped to 3.12 V and moved every other pin by up to 66%. Fed from
  VDD through its own NOR with ENB, no branch touches another (run 3).

Channel of the current limit (run 3 to 4)
  A limit device at L = 4 um sits at VDS near zero while the clamp is off,
  and its channel couples the swing of its drain into VBP. At L = 1 um, with
  the limit at 1.2 times the copy, the switch case came to 2.45%.

Starved pin (runs 3 to 7)
  The bench pulls the pin from 2.1 V to 0 V in about 20 ns. The detector
  trips about 10 ns after the pin crosses its threshold (1.06 V at tt), and
  until the protection device opens, the pin path pulls ISNK10's mirror
  drain down to 0.14 V, and VGN dips by 2.3 mV. The other sunk pins then
  glitch by about the same current, about 0.4 uA, which is 17% of ISNK2P5,
  so the glitch looks like charge moving on the loops' own nodes as their
  mirror drains follow VGN (ISNK2P5's drain moved 8 mV), not like a share
  of each copy. ISRC20 moved by 1.5 uA while VCOL dipped by 8 mV. A
  separate bias line (run 5) and bypass on VCN and VCP (run 6) did not
  change it; a detector four times faster (run 7) held the drain at 0.30 V
  but its larger devices coupled more into the other pins.

Detector threshold
  A 2 um by 8 um NMOS at 2.5 uA trips at 0.99 V to 1.13 V over the three
  device corners and -40 C to 125 C (a DC sweep of the device alone,
  2026-12-25), below
  the 1.3 V that the ratio sweeps reach and about 0.25 V above VGN at every
  corner.

Clamp leakage at the window's low end
  In a DC run of the follower alone (2026-12-25) at ff and 125 C, with its gate at
  VGN + 1.2 V (1.877 V) and its source at 1.33 V, where SD sits when
  ISNK20's pin is at the window's low end, the 10 um follower of ISNK20
  passes 5.3 nA (0.027% of its copy) and the 1.25 um follower of ISNK2P5
  0.95 nA (0.038%), against 0.005%. At 1.5 V on SD it passes 36 pA. A
  clamp level that holds the mirror drain sits too close to SD's lowest
  normal level for a follower that is always armed.

Next: the clamp needs its gate pulled down while the pin side is healthy
and raised only when the detector fires, which trades its instant action
for the detector's delay; and the starved case needs the mirror drain held
before the pin path has pulled it down. Both want a detector of a few
nanoseconds, or a bench edge that a consumer can be held to.

Isolation between outputs: the build
------------------------------------

In the cut of commit 2930731 (taken out again, see the next section), each
sunk loop cell carries its own catch path, pin detector and
protection-gate latch, and nothing of it touches VGN.

* A level generator of its own (MVP, MVB and MVA, 5 uA from VBP) makes LC,
  about 0.2 V above VGN, and VS = LC + VGS of MVB. MVB has the catch
  follower's current density (2.5 uA/um at L = 1 um), so a follower with its
  gate at VS holds SD at LC while it carries its copy.
* A second branch (MVQ and the PMOS diode MRP, 2.5 uA) puts VP one VSG above
  LC. The detector MDP, a PMOS with its gate on the pin and its source on VP,
  conducts more than its 0.6 uA sink once the pin falls below a level
  about 0.15 V above LC, set by the overdrive difference of MRP and MDP, so
  the pin is compared with a level referred to VGN. DC sweeps of gd_down
  alone put the trip at 1.155 V, 1.205 V and 1.105 V (tt, slow, fast), below
  the 1.3 V that the ratio sweeps reach.
* When the detector fires, MSW switches the follower MCF's gate to VS. The
  follower then supplies SD from VDD through its limit MCL (about 1.2 times
  the copy), so the series device keeps passing the copy and the amplifier
  stays in control with the mirror drain at VGN. With the gate at VSS the
  follower is off by more than 1 V, so its leakage is junction leakage only.
* The pin path opens only when the pin draws current out of SD, which takes
  the follower past its limit and pulls its drain Y down. MYP then turns on
  MNSET, which pulls the protection gate PG low, and a 0.6 uA hold (MNK1,
  switched by the detector, over MNK2 from VBN) keeps MNP off until the
  detector releases and MPR pulls PG back up. A pin pulled below the catch
  level is cut off within a few nanoseconds and sources nothing. With an
  open switch the pin floats at the catch level, and the hold lowers PG over
  about a microsecond, slowly enough that the pin follows SD while MNP
  turns off.
* CSD (0.5 pF) on SD slows SD when the pin is pulled down, so that the pin
  path opens before the mirror drain is dragged.
* PG is the loop's own node, driven from VDD through MPE and MPR, so no pin
  edge reaches another loop's protection device. ENB holds PG low and the
  detector's output low while GUIDOR is disabled. The shared VPROT now feeds
  the column's protection device in gd_ref alone.

Each loop draws 7.5 uA more from VDD (about 30 uA for the four), and a caught
loop draws its copy from VDD instead of its pin.

The scratch runs below are copies of the tt step testbench with every block
as its schematic and the sunk loop cells as hand-written netlists, run on
2026-12-25, before the schematics were drawn. Each failure met on the way:

Detector with hysteresis
  A PMOS from VBP, switched by the detector's own buffered output, added
  current to the detector node while it was set. The operating point of the
  whole circuit then failed at tt (gmin and source stepping and the
  transient fallback all failed). The detector now has no hysteresis; the
  latch on PG is the only memory.

Catch level drawn down by the detector
  With the detector's source and the follower's gate both on VS, fed by
  2.5 uA, the 1.25 uA detector sink pulled VS down by 0.17 V. SD was then
  held at 0.78 V, below VGN, the amplifier wound up over the 5 us of an open
  switch (its gate reached 2.63 V), and on reclosure the mirror drain jumped
  to 1.54 V (0.78% on the other outputs after the reclosure). The detector now has its own
  reference branch (VP), VS is fed by 5 uA, and both carry a capacitor.

Protection gate pulled low under a floating pin
  In the first cut the detector also opened the pin path. With the switch
  open, pulling PG from 3.3 V to 0 V coupled MNP's channel charge into the
  floating pin, which fell to -0.61 V, so MNP conducted backwards and pulled
  SD and the mirror drain to 0.40 V (3.1% on ISNK2P5). The pin path now
  opens only when the catch limit is exceeded, which an open switch never
  does.

Follower gate on the detector node
  With the follower's gate on the detector node itself, the node fell over
  200 ns on release through the 0.16 uA sink. SD followed the gate down
  below VGN while PG was still latched low, and the mirror drain fell to
  0.23 V (2.5%). The follower's gate is now switched from VS by the buffered
  detector.

Detector tripping inside the window
  A wide detector (8 um by 0.5 um) against a 0.16 uA sink trips in weak
  inversion: the DC sweeps put it at 1.415 V to 1.43 V. At slow the ISNK20
  detector sat armed at the window's low end, chattered, and moved ISNK5 by
  17.9%. The reference PMOS MRP at 1 um by 1.2 um moves the trip to 1.215 V
  to 1.28 V; with MRP at 1.6 um or 2.4 um long it was 1.30 V to 1.34 V and
  1.43 V to 1.44 V.

Reference without a capacitor
  Without a capacitor on VP, the detector's turn-on current came out of the
  2.5 uA branch, its output rose over about 6 ns, and the pin path opened
  only when the pin had fallen below 0.33 V. The mirror drain fell to 0.29 V
  (6.5% at tt, 7.1% through the near short). CVP (15 um by 15 um) restored
  1.25%.

Half-open latch
  In a DC sweep at slow with the pin at 0.5 V, PG settled at 1.54 V and the
  pin sourced 8.4 uA: the limit, the Y detector and MNSET formed a loop that
  regulated PG instead of setting the latch. A feedback inverter with a
  high threshold fixed it at first. The hold sink that replaced the latch
  (below) pulls PG to 0 V whenever the detector is set, and the same sweep
  gives PG = 0 V and no sourced current at tt, slow and fast.

Regenerative latch and the operating point
  With PG latched by a weak keeper and a hold, both fed back from PG through
  an inverter, gmin and source stepping failed on the whole circuit's DC
  operating point at tt, and ngspice fell back to a transient operating
  point. The loops testbench then found no loop gain on the column loop
  (a loop gain magnitude of 0.73 at 100 Hz) and the model testbench stopped on a failed
  operating point. Without feedback from PG (keeper and inverter removed,
  hold switched by the detector's output) the operating point converges
  directly at tt, slow and fast and at both supply ends.

Protection-gate edge
  A fast fall of PG moves the other outputs up: with MNSET 4 um wide they
  glitched by 4.1% at tt, with 2 um by 1.9%, with 1 um by 1.35%. MNSET is
  1 um wide.

Trip at the end of the ratio sweep
  With MRP 1.2 um long the detector tripped at 1.28 V at slow. The ratio
  sweep of gd_down alone starts at a bench voltage of 1.3 V, with the pin
  about 30 mV lower, so at slow and 3.6 V the catch was armed on that point
  and the error read 0.59%, and the extracted cell had two DC solutions
  there at 2.7 V. MRP 0.8 um long moves the trip 85 mV lower at tt, 75 mV
  at slow and 110 mV at fast; the starved case moved from 1.25% to 1.29%
  at tt.

Extracted array against schematic loop cells
  The sign-off step testbench with every block drawn and extracted
  (``signoff sim signoff/guidor.toml step --corner tt``, 2026-12-25) gave
  10.4% on a starved ISNK10 and 10.9% through the near short, against 1.35%
  with schematic cells. The mirror drain MD1 still fell by about 0.2 V in
  the nanoseconds before the pin path opened, and the extracted array
  couples the mirror drains to each other: MD3 followed MD1 by 4.5 mV, and
  ISNK2P5's series device passed 0.24 uA more until its loop caught up.
  Three attempts, each a scratch copy of the tt step testbench with the
  extracted start-up, array, reference and up cells and schematic loop
  cells, recorded with ISNK10 at 0 V through 1 kOhm:

  .. list-table::
     :header-rows: 1

     * - Attempt
       - Starved ISNK10
       - MD1 lowest
     * - as drawn
       - 8.6%
       - 0.62 V
     * - detector 4 um by 0.5 um against a 2.5 uA sink
       - 6.0%
       - 0.66 V
     * - detector 8 um by 0.5 um against 2.5 uA, VP fed by 5 uA, MRP 2 um wide
       - 4.5%
       - 0.69 V
     * - as drawn, with about 0.5 pF from SD to VSS (CSD)
       - 1.27%
       - 0.69 V

  CSD slows SD, so that when the pin falls below it the protection device
  drags SD down with a time constant of its on-resistance and CSD (about
  1.5 ns on ISNK10), and the pin path opens before SD reaches VGN. It costs
  no leakage, because it is a MIM capacitor. Each loop cell of the cut had an
  18 um by 18 um CSD above CVP.

Model sweeps through the catch
  The model testbench sweeps every pin from mid-window to its own rail. At
  the point where the detector opens the pin path, the current of every
  sunk pin falls to zero within one 10 mV step, and at 2.7 V and -40 C
  ngspice's Newton iterations ran out there and it fell back to a
  transient operating point, which the model script refuses. A limit of
  500 iterations for a DC sweep point (itl2, with itl1 at 1000) solves
  every point directly.

The scratch cut with CSD, whose netlist the drawn schematics reproduce
device for device, gave with the extracted array around it (other outputs'
worst excursion and settling to 0.1%):

.. list-table::
   :header-rows: 1

   * - Event
     - tt
     - slow
     - fast
   * - ISNK20's switch open for 5 us
     - 0.72%, 0.057 us
     - 0.78%, 0.045 us
     - 0.46%, 0.064 us
   * - ISNK10 at 0 V through 1 kOhm
     - 1.27%, 0.023 us
     - 0.93%, 0.027 us
     - 1.44%, 0.054 us
   * - ISNK10 at 0 V through a near short
     - 1.31%, 0.018 us
     - not run
     - not run

What remains is the starved case's short dip: the bench pulls the pin down
at about 0.1 V/ns, and even with CSD the mirror drain falls to about
0.69 V at tt before the pin path opens. The sign-off figures on the
extracted circuit are in the README. The goal of
1% and 1 us is not a row: VGN's time constant (about 0.46 us at tt and
0.6 us at fast) means that settling within 1 us would in effect ask for an
excursion under about 0.9%.

Isolation between outputs: taken out again
------------------------------------------

The drawn cut above (commit 2930731) was taken out of the product before
its sign-off finished. Its step and catch_leak figures on the extracted
circuit (the same run) met every isolation row but the near short (2.04%
at tt, 2.23% at fast), and the block configurations of gd_array, gd_ref,
gd_down, gd_div1, gd_div2 and gd_div3 passed in a CI run that was stopped
before its whole-circuit sign-off. The model testbench, however,
sweeps every pin from mid-window to its own rail, and with the catch in
place ngspice fell back to a transient operating point in the sweep at
2.7 V and -40 C (``signoff run signoff/guidor.toml`` on that commit, tt;
the slow and fast runs were stopped while still on that deck), even with
1000 Newton iterations at the operating point and 500 at each sweep point,
so the model script refused the run and the model rows, one of them
locked, had no figure.

The cause is in the circuit, not the simulator: the detector has no
hysteresis. When a pin that is fed through a resistance (1 kOhm and the
switch in the testbench) reaches the trip, opening the pin path removes the
drop across that resistance, and the pin rises back above the trip, so no
DC state exists in a band of about 30 mV of the source voltage. A consumer
that holds its pin there would make the loop open and close its pin path
over and over. A hysteresis current into the detector's node while it is
set (0.5 uA against its 0.6 uA sink) did not let the operating point
converge without the fallback either, in a scratch copy of the failing deck
with schematic loop cells.

What the next cut needs: a hysteresis wider than the largest drop that a
consumer's source impedance makes at the output's current, shown by a DC
sweep through the trip in both directions; then the model testbench at
every corner; then the near short again, where the attempts above ended at
2.04% to 2.23%. The schematics, layout, fault patch and pictures of the cut
are in commit 2930731. The step testbench's new events, the catch_leak
testbench and their rows stay in the project and are listed in
signoff/pending.

Isolation between outputs: continuous control
---------------------------------------------

A second cut (commit e24bd9f, taken out again by the next commit) replaced
the latch with a continuous control and one DC state at every source
voltage. Each sunk loop got a pin-path switch MSW between its protection
device and SD and a catch follower MCF from a limit MCL onto SD, both in the
loop cell, and a leaf of its own, gd_isolate, with the rest:

* the loop's own protection-gate level PG, 100 kOhm of rhigh and 1 pF from
  the shared VPROT, and its own PMOS bias line VBL from VBN;
* the catch levels, LC about 0.12 V above VGN and VS one follower VGS above
  it;
* a pin detector (A rises once the pin falls below about 1.0 V), which arms
  the catch (VC to VS) and the switch control;
* the switch control, a PMOS pair comparing the pin with SD, 15 mV towards
  off, acting only while armed, with a keeper that holds the switch on while
  the pin is inside the window, and a pulse from the armed edge that clears
  the switch's gate within a nanosecond.

Three findings on schematic netlists set this form (scratch runs of the
starve, short and sink_switch testbenches at tt, slow and fast):

Shared protection level
  The starved pin's falling edge moved VPROT by 9 mV to 12 mV through its
  protection device's channel, and the other sunk outputs moved by 2.5% to
  3.5%. A level of its own for each loop (the RC above) cut this to under
  0.1%.

Shared PMOS bias
  The catch's limit and the detector's load hung on VBP, and their drains'
  swing at the release moved VBP by 5 mV, 2.0% on the other outputs at fast.
  A bias line of each loop's own cut it to 0.08%.

Capacitance on the pin
  The detector's and the comparator's gates on the pin (12 um2) turned the
  bench voltage's supply following into current and took the supply
  rejection at 1 kHz to 0.0102%/V at fast, over its 0.01%/V row. Gates of
  1 um2 and 0.7 um2 brought it back to 0.0048%/V. A capacitor on SD, to VSS
  or to PG, broke either that row or the step settling.

On schematic netlists the cut met every isolation row at tt, slow and fast:
the other outputs moved by at most 0.60% on a starve or a near short and
1.23% on ISNK20's switch, settling within 0.014 us; a starved pin sourced
0.56 nA at most and 0.25 pC an event; the catch leaked 0.0001% of a copy at
fast with the pin at the window's bottom; supply current rose to 152 uA at
tt and stayed at 0.10 uA with EN low. Every locked row stayed met.

With every cell drawn (gd_isolate 2362 um2; the four loop cells 3066 um2 to
5374 um2, each SIGNOFF PASS in its own configuration) the whole circuit at
tt gave 6.8% on a starve, 7.1% on a near short, 6.5% on the switch and 9.1%
on a pin ramped through its opening from 10 kOhm, against 2%. The extracted
detector is slower: the switch opened 9 ns after the pin passed 1.0 V, SD
had followed the pin down to 0.43 V by then, and MD1 to 0.42 V. The long
pull-down of VC (0.4 um by 20 um) also dumped its channel charge into VC as
it turned off and took VC to -0.68 V, which delayed the catch. A higher
trip with a faster detector (1.22 V to 1.25 V at every corner in a DC
sweep) made the slow ramp through 10 kOhm stop at fast with "timestep too
small", a relaxation between the trip and the source resistance, so it was
not drawn.

Two results took the cut out of the product. The model testbench's first
transistor sweep (2.7 V, -40 C) had not finished after 12 minutes at any
corner, with ngspice falling back to a transient operating point at sweep
point after sweep point, so the model rows (one locked) had no figure; it
was stopped. The block sweeps of the bench voltage down through the opening
and back agreed to 0.0002% of the copy where they finished, but needed
dynamic gmin stepping at 2 to 7 points of each sweep, and at slow two of
them (1 kOhm and 100 kOhm) failed it. The comparator's gain and the
detector's inverters leave the DC solution so steep near the opening that
ngspice cannot follow it from point to point.

The same sweep on schematic netlists (the model testbench's first sweep
alone, scratch deck) finished at tt in 35 s with no fallback, but at slow
took 7 minutes with one transient fallback. A diode load on the switch's
gate while armed (0.3 um by 10 um), to bound the control's gain, made it
worse: two fallbacks and no end within 15 minutes.

What the next cut needs: a control whose DC gain is bounded near the
opening (a resistive load on the switch's gate, or a detector without
inverting stages), shown by the block sweeps with no stepping and by the
model testbench at every corner before it is drawn; the trip above LC by
0.2 V at every corner with a detector that acts within about 3 ns; and the
parked-band ramp at every corner.

Schematics
----------

The leaf schematics were first written by a script from Python device lists,
as a grid of devices with a label on every pin. They were redrawn in xschem
as the source that is edited, with the devices in signal flow and joined by
wires. Repeated units are xschem instance arrays, so a unit device that was
``XMNM1A`` is now ``XMNM[1]A``.

Each redrawn schematic was shown equal to the netlist it replaces. Both were
netlisted with the Makefile's xschem command and compared with netgen's LVS
and the kit's setup file (``libs.tech/netgen/ihp-sg13g2_setup.tcl``), which
gave "Circuits match uniquely" for all seven cells. netgen with that setup
does not compare the finger count ``ng``, so a scratch script also compared
the two netlists device by device, with array names mapped back, on ports,
nodes, model, ``w``, ``l``, ``ng``, ``m`` and capacitor values. It found no
difference in any cell (27, 58, 15, 45, 50, 27 and 27 devices for gd_up,
gd_ref, gd_start, gd_down, gd_div1, gd_div2 and gd_div3). LVS of the drawn
gd_up and gd_div1 against the new netlists matches.

Mismatch estimate after the redraw
  The mismatch row read 0.209% before the leaf schematics were redrawn and
  0.245% after, with the same circuits and seeds. The unit devices have new
  instance names and another order, which changes the values that each
  fixed-seed sample draws for each device. Both are estimates of one sigma
  from 30 samples, which scatter by about 13%.

Net names on wires
  A ``lab`` attribute on a wire does not name a net in xschem, so the first
  redrawn gd_ref split MD into two nets and the comparison failed. Every
  named internal net now carries a label symbol on its wire, which also keeps
  the names that the testbenches probe (``md``, ``op``, ``on``).

Model
-----

The Verilog-A model (``model/guidor.va``) gives each output as its share of
the IREF pin current times one plus a window error, a low-order function of
the output's drop from its own rail, VDD and temperature, times a fall-off
past the compliance edge. The ``model`` testbench (``scripts/model_fit.py``)
simulates the transistors at six fit conditions (2.7 V and 3.6 V at -40 C,
27 C and 125 C) and three that the fit never sees (2.7 V and 3.6 V at 75 C,
3.15 V at 0 C), with every output swept rail to rail, fits on the even
points and compares the compiled model with the transistors on the held-out
points.

Planted series device barely moved the edge
  A series device MNS drawn a tenth as wide moved the ISNK20 edge by only
  about 8 mV, because the sunk edge is set by the protection device MNP in
  triode with its gate at VDD, while the loop can drive MNS's gate almost to
  VDD. The planted fault that must move a figure of the model narrows MNP
  instead, which moves the edge to 1.37 V at 27 C and 1.59 V at 75 C at
  2.7 V. It is not caught at fast, where the ff device is stronger, and it
  fails the edge-margin row at tt and slow.

Edge biased by the window error
  The first edge fit took the 0.05% crossing with the window error still in
  it, while the model multiplies the two, which biased the edge by about
  0.4 mV. The fitted window error is divided out before the edges are found.

Reserved word
  OpenVAF rejects ``edge`` as an identifier, because it is a Verilog-A
  keyword, and its preprocessor has no token pasting. The parameter is
  ``edge_drop``, and each output's parameters are written out in full.

Model operating point off by 0.06%
  At ngspice's default ``reltol`` of 1e-3 a DC point of the model alone sat
  0.06% off, more than the errors being recorded. The model map runs at a
  ``reltol`` of 1e-7, and the testbench decks use the ratio testbench's
  ``reltol`` of 1e-4 with ``abstol`` of 1e-14.

Sharp sunk knee
  The sunk knee is sharper than 1 mV at -40 C and about 20 mV wide at 125 C.
  The knee has a 1 mV floor, and the fitted edge sets the knee's onset in
  closed form, so that the edge does not depend on how well the knee fits.

Sweep from the rail with every leaf extracted
  With every leaf extracted, the model testbench's first operating point
  (every output at its rail, the start of a rail-to-rail sweep) failed at tt,
  3.6 V and -40 C: gmin and source stepping both gave up, and the sweep
  never started. With the outputs at mid-window the operating point
  converges directly. Each output is now swept twice, from mid-window down
  to one rail and from mid-window up to the other, each sweep starting from
  the converged mid-window point, and the script joins the two halves before
  it fits.
