Design notes
============

Each note records a failure met while designing GUIDOR, its cause and its
fix. Unless a note names a testbench of the project, its figures come from
scratch ngspice testbenches that were run on the cells' netlists while the
cells were designed, with ideal sources standing in for the neighbouring
cells. Those scratch testbenches are not kept in the project.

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
