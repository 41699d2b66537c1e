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
stages, the input quads of the 16 arbiters and of the 8 spare arbiters, and the input pairs of
the counter buffers and their loads. The rest of each arbiter and of each counter
buffer is a back cell beside the strip, joined to its inputs on met3.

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
   * - input pair of the spare arbiter on the stage's inp and outn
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
its own inputs where the stack allows. A stack is longer than its strip, so it is centred on the
strip and its end cells sit beyond the ends of the strip. Every other net leaves the strips at
their top ends and reaches a met3 line of a service bus on met4. The service buses run outside
the back cells, and nets that both buses carry are joined by met4 straps above the core. The ring
drivers sit above the back cells on the east side, and the strobe drivers and the
end-of-conversion tree on the west side.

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

A phase gate is one poly line from its nmos finger across the lane into its pmos twin, and it is
contacted on the nmos side of the lane only. The phase fingers of one unit on one net are strapped
in li1 there and leave the strap on one met1 stub, and where the fingers of one net enclose those
of another (the A fingers of a quad enclose the B fingers) the outer net is contacted 0.65 um
further into the lane. A phase source or drain is contacted along its diffusion in li1 and meets
met1 at its lane end only, where one stub takes it to its track. The lane, 2.62 um wide, carries
one met2 track a phase, from its first to its last stub, and tracks whose spans leave 0.3 um
between them share a slot. The slot of p(k) is k mod 2 for the outp phases and k mod 2 + 2 for
the outn phases, so a phase and its complement lie two tracks apart.

Every other net runs on a met2 track in a channel outside its row, and a net on both channels
meets on a met3 connector. The ring's run, keep and reset lines lie outside the local tracks of
their channel, 0.56 um wide at a 1.6 um pitch. Gates outside the lane that follow each other on
one net, such as the four gating fingers of a stage, share a li1 strap and one stub. The gating
and data fingers of a stack differ in width and do not share diffusion, so the inner node of a
stack (upa, upb, dna, dnb) lies in four contacted columns. These are joined by a met1 bar across
the stack near the outer end of the data fingers, clear of the output drain, and get no channel
track. To face each other the gating finger after the data pair is turned. Where a tap falls
inside a stack the bar would cross it, and that inner node keeps its channel track.

.. list-table::
   :header-rows: 1

   * - Strip
     - Columns
     - Length (um)
     - Lane slots and pitch
   * - a (s0 to s3)
     - 120
     - 143.1
     - 4, at 0.7 um
   * - b (s4 to s7)
     - 120
     - 142.6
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
   * - spare input quads
     - 6
     - as an arbiter's input quads
   * - counter-buffer input or load
     - 1
     - Xin, Xip

Back cells
----------

The back cells, the ring drivers and the tree share one cell style: an nmos row and a pmos row
facing a lane, every other net on channel tracks outside the rows, and ports on the east edge. The
lane of a back cell carries the nets that it shares with its inputs in the strip, at 0.7 um, which
is the pitch of the met3 joins. Each join runs straight across the strip edge onto the west end of
its lane track. The preamp devices of the arbiter (cascodes, tails, precharge) come first in the
back cell's rows, followed by the release stage, the latch and the outputs.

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
     - spare arbiter less its input pair
     - 8
     - xa, xb, tn, ya, yb, tp
     - 18.4 by 12.4
   * - lipari_cbuf_back
     - counter buffer less its input pair: first inverter, transmission gate, latch from strobe and output
     - 2
     - n1
     - 15.3 by 8.5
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

Service buses
-------------

On each side the lines with three or more taps (the rails and the strobe lines) lie nearest the
back cells, so that their many stubs cross no other line, and the lines with fewer taps (d0 to
d15, the decided lines, cp0 and cp8) lie outside them. A line runs only between its own taps.

Matching
--------

In every arbiter the input pairs (Xn1 and Xn2, Xp1 and Xp2) are split into two fingers each and
placed as A B B A on a shared tail diffusion, with a dummy finger tied to the rail at each end.
The nmos quad and its dummies are low-vt, and their lvtn reaches 0.18 um beyond their diffusion.
Where a dummy shares its outer diffusion with a standard-vt finger, the lvtn edge stops halfway
between the two gates, 0.325 um from each (klayout.db separation check on the layout of ea5d4ab),
so that it still encloses the dummy's gate by more than 0.18 um and keeps the same distance from
the standard gate (kit rules lvtn.4b and lvtn.3a).
lvtn.3a is not in the KLayout deck that the sign-off runs, so ``make layout`` checks it on the
whole core and stops on any gate nearer than 0.18 um.
The nmos quad and the pmos quad of one arbiter are one column set, and the A gates are strapped
at the second contact level. Every quad of the strip is drawn alike, the spare arbiters' too,
because a spare's inputs must give its phases the strobe kick of an arbiter's. Every phase meets one stage output, one stage input, three
arbiter inputs of equal gate area and one buffer input or load. Of the three inputs, p0 has two
on spares and p8 none, and every other phase has one.

Ports
-----

Every port is labelled on met3 at the upper end of its service-bus line. The output lines end at
their back cell, so d0 to d15, cp0 and cp8 are labelled beside the cell that drives them, and the
lane tracks carry labels p0 to p15.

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

The checks come from signoff/lipari_core.toml in the CI run of revision 022a524 (lock, DRC, LVS,
PEX, the core bench at the four corners and both faults), and from ``make layout`` and ``signoff
extract signoff/lipari_core.toml`` on the same revision.
The wire capacitance of a net is the sum of the capacitors of ``signoff extract
signoff/lipari_core.toml`` that touch it, to ground and to every other net, taken on this
floorplan with the spare arbiters' inputs in one finger. The present core draws those inputs as
quads, which adds about 1.4 fF to the mean wire of a phase (design notes, Spare inputs in one
finger). The effective wire counts each coupling between two phases with the factor
1 - cos(pi d / 8), where d is the distance of the two phases around the ring, so a coupling to
the complement counts twice and one to a neighbour hardly at all.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck and Magic full rules
     - no violation
   * - LVS against the schematic without its wire estimates (build/lvs, written by make layout)
     - match
   * - Fault phase_via_left_out (tests/faults/core_phase_via.patch)
     - caught by LVS (617 nets against 613, the four turned phases each in two pieces)
   * - lvtn.3a, lvtn 0.18 um from a standard-vt gate (checked by make layout)
     - no gate nearer
   * - Fault lvtn_on_standard_gate (tests/faults/core_lvtn_edge.patch, lvtn 0.18 um beyond the
       diffusion on every side)
     - caught by make layout (lvtn.3a at 15 places)
   * - Area
     - 39,810 um2 (182.8 um by 217.7 um)
   * - Wire capacitance (Magic, whole core)
     - 4,834 fF
   * - Extracted devices and capacitors
     - 1748 and 7697

.. list-table:: Wire on each phase node, whole core
   :header-rows: 1

   * - Phase
     - Wire, plain and effective (fF)
     - Lane tracks (um)
     - Phase
     - Wire, plain and effective (fF)
     - Lane tracks (um)
   * - p0
     - 12.4, 14.4
     - 44
     - p8
     - 14.8, 18.3
     - 44
   * - p1
     - 15.9, 19.0
     - 50
     - p9
     - 14.3, 16.2
     - 48
   * - p2
     - 14.7, 16.1
     - 50
     - p10
     - 14.7, 17.9
     - 48
   * - p3
     - 19.8, 24.7
     - 37 and 25
     - p11
     - 20.7, 24.4
     - 42 and 22
   * - p4
     - 14.1, 15.4
     - 47
     - p12
     - 13.8, 16.8
     - 44
   * - p5
     - 15.9, 19.0
     - 50
     - p13
     - 14.4, 16.3
     - 48
   * - p6
     - 14.6, 16.0
     - 50
     - p14
     - 14.7, 18.0
     - 48
   * - p7
     - 16.5, 20.5
     - 14 and 32
     - p15
     - 18.9, 23.8
     - 20 and 36

A phase that passes between the strips has a lane track in each strip and a met3 turn between
them, which costs it 4 to 6 fF more than the others, so the sixteen phases span 8.3 fF and not
the 2 fF that equal loading asks for. Of the wire of p1, 7.6 fF couples to other phases, 6.5 fF
goes to the rails and 1.9 fF to other nets.

.. list-table:: Wire on the service lines (fF)
   :header-rows: 1

   * - Line
     - Wire
     - Budget
   * - run_n, run_p
     - 135, 103
     - 60 each
   * - keep_n, keep_p
     - 128, 103
     - 40 each
   * - rst_n, rst_p
     - 112, 91
     - 40 each
   * - strobe_even_n, strobe_odd_n
     - 309, 431
     - 120 each
   * - dec0 to dec15
     - 26 to 105
     - 15 each
   * - cp0, cp8
     - 10, 10 (0.1 between them)
     - 20 each, not coupled

Only cp0 and cp8 are within their budgets. Each ring line runs about 300 um along the two strips
and about 190 um of met4 from the strip ends to the east bus, and the strip part alone carries
65 to 85 fF of it. The strobe lines pass through every back cell, and each decided line runs from
its back cell to the tree at the top of the west side.

.. list-table:: Wire on the nets that join the strip to a back cell
   :header-rows: 1

   * - Arbiter
     - xa, tn (fF)
   * - a0
     - 8.3, 9.8
   * - a5
     - 15.6, 18.7
   * - b3
     - 9.2, 11.0

The joins of a5 are longest because its back cell sits furthest from its quads along the stack,
which is longer than the strip.

Tau and the charge of one ring period come from a private copy of the core bench that keeps
only its 10 ns free run, simulated with ``signoff sim`` on this floorplan's extraction before the
counter buffers were latched (design notes, Core layout). The stage has its gating devices at one
and a half times the data devices (8.28 and 3.64 um). The LSB is tau / 2 and the energy is the
charge times vdd for the periods in 20 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted tau (ps)
     - LSB (ps)
     - Charge a period (fC)
     - Schematic tau, same stage (ps)
   * - tt
     - 107.1
     - 53.6
     - 2497 (52.5 pJ for 20 ns)
     - 65.5
   * - ss_cold
     - 158.4
     - 79.2
     - not recorded
     - 93.7

The schematic column is bench core of signoff/lipari.toml with its 3 fF phase-wire estimates
(signoff sim, no mismatch sample). The LSB misses the specification's 60 ps at both slow corners,
and the ring alone spends 1.7 times the 31 pJ that the energy row leaves it.

The core bench of signoff/lipari_core.toml (row core_order) reads 16 of 16 stops and 13 of 17
read B checks wrong at tt on this revision (signoff sim on a copy of the configuration with this
layout, extracted), because of the service lines (design notes, Service lines of the drawn core).
Its sixteen stage delays lie between 84.1 and 96.0 ps at tt, because the phases do not carry
equal wire. The same floorplan with the doubled gating devices, before the inner-node bars were
drawn, read 16 of 16 stops and 17 of 17 read B checks wrong at ss_cold. No other corner and no
mismatch sample was run on the extracted core.
