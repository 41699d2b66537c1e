Core layout
===========

The drawn core (lipari_core) is written by ``layout/lipari_core.py`` with klayout.db and is
built by ``make layout`` into build/gds/lipari_core.gds. ``make layout-png`` draws
doc/lipari_core_layout.png from it. The script reads the subcircuits of the three core netlists
and draws every MOSFET of them, so a change of W, L or nf in the netlists needs no edit of the
script. The device order along each row is written out in the script, and devices that the order
does not name are placed after it in netlist order. The floorplan is found from the connectivity
of the core netlist.

Every phase node is wired inside a phase strip: two double rows of devices, each with a lane
between its nmos and pmos rows that carries the phase tracks. The strips hold the eight ring
stages, the input quads of the 16 arbiters and 8 spare arbiters, and the input pairs of the
counter buffers and their loads. The rest of each arbiter and of each counter buffer is a back
cell beside the strip, joined to its quads on met3.

Floorplan
---------

Strip a holds s0 to s3 and runs up the core. Strip b holds s4 to s7 and runs down beside it, with
its nmos side facing that of strip a. The ring is therefore folded into one loop, in which s3 sits
next to s4 at the top and s7 next to s0 at the bottom. Every stage is a unit of the strip, between
the units whose phases it touches.

.. list-table:: Units along a strip for stage i, in order
   :header-rows: 1

   * - Unit
     - Phases
     - Arbiter for s1 (example)
   * - quads of the spare arbiter on the stage's inp and outn
     - p(i-1), p(i+8)
     - b0
   * - quads of the odd arbiter on the stage's outp and inn
     - p(i), p(i+7)
     - a1
   * - ring stage
     - p(i-1), p(i+7), p(i), p(i+8)
     - s1
   * - quads of the even arbiter on both stage outputs
     - p(i), p(i+8)
     - a2
   * - counter-buffer input or load on outp
     - p(i)
     - cl1
   * - counter-buffer input or load on outn
     - p(i+8)
     - cl9

The twisted link of stage 0 takes a15 and b7 into the first two places of its group. A phase
therefore runs from the odd or spare arbiter ahead of its stage, through the stage and the units
after it, to the input devices of the next stage. The four phases that pass between the strips
(p3 and p11 at the top, p7 and p15 at the bottom) cross on met3 beyond the ends of the strips.

The back cells of strip a are stacked west of it and those of strip b east of it, each beside
its own quads where the stack allows. The back cells of strip a are 7.4 um longer than the strip,
so that stack is centred on it and its end cells sit up to 3.7 um beyond its ends. Every other net
leaves the strips at their top ends and reaches a met3 line of a service bus on met4. The service
buses run outside the back cells, and nets that both buses carry are joined by met4 straps above
the core. The ring drivers sit above the back cells on the east side, and the strobe drivers and
the end-of-conversion tree on the west side.

Strip
-----

Each strip is one nmos row and one pmos row in column: a finger in one row has its twin in the
other row at the same x, so a phase gate or a phase drain is one column in both rows and its two
stubs meet in line. A finger shares the diffusion of the one before it only where both rows can
share. The stage is drawn as the two gated stacks (gating finger, data finger, output, data finger,
gating finger), then the keepers, the reset devices and their idle twins, with its nmos and pmos
devices paired as Xmna and Xmpa, Xkna and Xkpa, Xrn and Xtp, Xtn and Xrp, and so on. Both
inputs sit at the end of the stage that faces the stage before it. Each row has a substrate or
well tap every eight fingers.

Phase gates are contacted in the lane. The phase fingers of one unit on one net are strapped in
li1 and leave the strap on one met1 stub, and where the fingers of one net enclose those of
another (the A fingers of a quad enclose the B fingers) the outer net is contacted 0.65 um
further into the lane. A phase source or drain is contacted along its diffusion in li1 and meets
met1 at its lane end only, where one stub takes it to its track. The lane, 2.62 um wide, carries
one met2 track a phase, from its first to its last stub, and tracks whose spans leave 0.3 um
between them share a slot. The slot of p(k) is k mod 2 for the outp phases and k mod 2 + 2 for
the outn phases, so a phase and its complement lie two tracks apart. Every other net runs on a
met2 track in a channel outside its row, and a net on both channels meets on a met3 connector.

.. list-table::
   :header-rows: 1

   * - Strip
     - Columns
     - Length (um)
     - Lane slots and pitch
   * - a (s0 to s3)
     - 136
     - 161.3
     - 4, at 0.7 um
   * - b (s4 to s7)
     - 136
     - 160.2
     - 4, at 0.7 um

.. list-table:: Columns of each unit
   :header-rows: 1

   * - Unit
     - Columns
     - Devices
   * - ring stage
     - 14
     - all 20 devices of lipari_ring_stage, the main devices in two fingers each
   * - arbiter input quads
     - 6
     - Xn1, Xn2 (nmos row) and Xp1, Xp2 (pmos row), A B B A between two dummies
   * - counter-buffer input or load
     - 1
     - Xin, Xip

Back cells
----------

The back cells, the ring drivers and the tree share one cell style: an nmos row and a pmos row
facing a lane, every other net on channel tracks outside the rows, and ports on the east edge. The
lane of a back cell carries the nets that it shares with its quads, at 0.7 um, which is the pitch
of the met3 joins. Each join runs straight across the strip edge onto the west end of its lane track. The
preamp devices of the arbiter (cascodes, tails, precharge) come first in the back cell's rows,
followed by the release stage, the latch and the outputs.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Placed
     - Joined to the strip on
     - Size (um)
   * - lipari_arb_back
     - arbiter less its input quads
     - 16
     - xa, xb, tn, ya, yb, tp
     - 37.2 by 13.2
   * - lipari_arb_dummy_back
     - spare arbiter less its input quads
     - 8
     - xa, xb, tn, ya, yb, tp
     - 18.4 by 12.4
   * - lipari_cbuf_back
     - counter buffer less its input pair
     - 2
     - x1
     - 7.8 by 6.8
   * - lipari_ring_drive
     - run, keep and reset drivers of the ring
     - 1
     -
     - 26.9 by 17.4
   * - lipari_arb_tree
     - strobe drivers and the end-of-conversion tree
     - 1
     -
     - 41.1 by 25.0

Matching
--------

In every arbiter and spare arbiter the input pairs (Xn1 and Xn2, Xp1 and Xp2) are split into two
fingers each and placed as A B B A on a shared tail diffusion, with a dummy finger tied to the rail
at each end. The nmos quad and the pmos quad of one arbiter are one column set, and the A gates
are strapped at the second contact level. Every quad of the strip is drawn alike, and every phase
meets the same units: one stage output, one stage input, three quads and one buffer input or
load.

Ports
-----

Every port is labelled on met3 at the top of its service-bus line, in the order of the schematic.
The lane tracks carry labels p0 to p15.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
   * - run, keep, ring_rst, strobe, mask
     - input
   * - d0 to d15, eoc
     - output
   * - cp0, cp8
     - output to the counter
   * - vdd, vss
     - supply

Results
-------

The checks come from ``signoff run signoff/lipari_core.toml`` on this revision. The wire
capacitance of a net is the sum of the capacitors of ``signoff extract signoff/lipari_core.toml``
(this revision's layout) that touch it, to ground and to every other net.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck and Magic full rules
     - no violation
   * - LVS against the schematic without its wire estimates (build/lvs, written by make layout)
     - 1172 devices and 26 ports match
   * - Fault phase_via_left_out (tests/faults/core_phase_via.patch)
     - caught by LVS (611 nets against 607, the four turned phases each in two pieces)
   * - Area
     - 35,918 um2 (169.1 um by 212.4 um)
   * - Wire capacitance (Magic, whole core)
     - 5,171 fF

.. list-table:: Wire on each phase node, whole core
   :header-rows: 1

   * - Phase
     - Wire (fF)
     - Lane tracks (um)
     - Phase
     - Wire (fF)
     - Lane tracks (um)
   * - p0
     - 15.9
     - 54
     - p8
     - 16.8
     - 56
   * - p1
     - 18.0
     - 53
     - p9
     - 15.2
     - 54
   * - p2
     - 17.0
     - 52
     - p10
     - 15.5
     - 53
   * - p3
     - 20.4
     - 39 and 32
     - p11
     - 20.1
     - 45 and 27
   * - p4
     - 17.0
     - 55
     - p12
     - 16.3
     - 54
   * - p5
     - 17.9
     - 53
     - p13
     - 15.2
     - 54
   * - p6
     - 16.9
     - 52
     - p14
     - 15.5
     - 53
   * - p7
     - 17.8
     - 32 and 18
     - p15
     - 18.8
     - 39 and 25

A phase that passes between the strips has a lane track in each strip and a met3 turn of 16.0 or
18.8 um between them. Of each phase's wire, 6.4 to 9.9 fF couples to the other phases and 4.9 to
8.8 fF goes to the rails. About 5.5 fF of a typical phase is its lane track, at 0.1 fF/um. That
slope comes from a copy of the script with the diffusion spacing 1 um wider, which lengthened the
lane tracks by 18 um and added 1.9 fF (make layout and signoff extract, with the phase gates
contacted one finger at a time). The rest is in its twelve columns of stubs, straps, contacts and
stage drains.

.. list-table:: Wire on the nets that join the strip to a back cell
   :header-rows: 1

   * - Arbiter
     - xa, xb, tn (fF)
     - ya, yb, tp (fF)
     - fna, fnb, fpa, fpb (fF)
   * - a0
     - 6.3, 6.5, 7.0
     - 5.3, 3.7, 5.4
     - 7.6, 7.3, 8.5, 8.8
   * - a5
     - 11.1, 11.2, 13.0
     - 10.6, 8.0, 11.1
     - 7.6, 7.3, 8.5, 8.7
   * - b3
     - 6.5, 7.2, 7.4
     - 5.4, 4.7, 6.3
     - 7.7, 7.4, 8.7, 7.2

The joins of a5 are longest because its back cell sits furthest from its quads along the stack.
The preamp outputs fna to fpb stay inside the back cell, where they carry 7.2 to 8.8 fF, about
half of it coupling to the neighbouring channel tracks (st, strobe_n and each other).

The tau figures come from bench core of ``signoff run signoff/lipari_core.toml`` on this revision
(extracted, row core_order) and from the whole CI run on the schematic with its 3 fF phase-wire
estimates (signoff/lipari.toml). No mismatch sample was run on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic tau (ps)
     - Extracted tau (ps)
     - Ratio
     - core_order errors, extracted
   * - tt
     - 65.5
     - 112.0
     - 1.71
     - 16 of 16 stops
   * - ff_hot
     - 52.4
     - 87.4
     - 1.67
     - 16 of 16 stops
   * - ss_cold
     - 93.7
     - not measured
     -
     - no value
   * - ss_hot
     - 92.5
     - not measured
     -
     - no value

At ss_cold and ss_hot the second rising crossing of p0 - p8 falls at 5.78 ns and 5.61 ns of the
bench's 7.6 ns free run and there is no third, so the bench has no tau and runs no conversion.
If the slow corners slow down as tt does (1.71 times), tau there is about 160 ps and the LSB
about 80 ps, above the 60 ps row; this is an estimate, not a run. At tt and ff_hot the read A
codes do not step with the stop time, and read B fails 14 and 17 of the bench's 17 checks
(core_readb_errors). The service lines alone account for this. The strobe lines
carry 324 fF (strobe_even_n) and 458 fF (strobe_odd_n) and the ring's run, keep and reset lines
135 to 158 fF, against 6, 12 and 15 fF in the schematic's estimates, and the same loads put on
the schematic core make it read 15 of 16 stops wrong at tt (design notes, Service lines of the
drawn core).
