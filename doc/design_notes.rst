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

Loop gain cross-check
---------------------

The ``loops`` testbench breaks each loop with 1 F on its mirror drain, which
grounds the series device's source for AC. ``make loop-injection`` compares
it with a voltage injected in series with the amplifier's input gate, at
slow with the bench voltages at mid-window, on the schematic netlists
(``runs/loop_injection.txt``, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Loop
     - Voltage injection
     - ``loops`` testbench
   * - Up loop (gd_up)
     - 87.0 deg at 1.33 MHz, 71.4 dB
     - 79.1 deg at 1.16 MHz, 71.3 dB
   * - 2.5 uA loop (gd_div3)
     - 85.6 deg at 1.51 MHz, 81.0 dB
     - 84.1 deg at 1.51 MHz, 81.0 dB

The testbench reads the phase margin 1.5 deg to 8 deg low, on the safe side,
and the DC gain agrees. The injection needs the schematic's net and device
names, so it was not run on the extracted gd_up.

Probe on a port
  After the units moved into gd_array, the mirror drain MD became a port of
  gd_div3, and the injection deck's ``v(xdut.xdiv3.md)`` named no vector,
  because a port takes the name of the net outside the cell; ngspice failed
  and ``make loop-injection`` recorded the failure. The injected copy of the
  cell now also holds a unity VCVS from MD to a node of its own,
  ``fed_back``, which the deck reads. The run above is after the fix.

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
