Core layout
===========

The drawn core (lipari_core) is written by ``layout/lipari_core.py`` with klayout.db and is
built by ``make layout`` into build/gds/lipari_core.gds. ``make layout-png`` draws
doc/lipari_core_layout.png from it. The script reads the subcircuits of the three core netlists
and draws every MOSFET of them, so a change of W, L or nf in the netlists needs no edit of the
script. The device order along each row and the order of the phase tracks are written out in the
script, and devices that the order does not name are placed after it in netlist order. The
floorplan is found from the connectivity of the core netlist.

Cells
-----

Each cell has an nmos row and a pmos row that face each other across a lane. The lane carries
the cell's phase nets and nothing else. Every other net runs in a channel of horizontal met2
tracks on the outer side of its row, reached by met1 stubs, and nets whose spans do not overlap
share a track. A net that both channels carry joins them on a vertical met3 connector placed
beyond the end of the phase tracks.

A phase gate is contacted on the lane side of its row. The fingers of one phase gate are strapped
in li1 just beside the diffusion, and one stub runs from the end of the strap nearest the bus to
the net's track in the lane. Where the fingers of one gate enclose those of another, as the A
fingers of an ABBA quad enclose the B fingers, the outer gate is contacted 0.65 um further into
the lane, so both straps fit in li1. A phase source or drain drops into the lane on the stub of
its own contact column. Each phase track runs from the west edge of the cell, which faces the
phase bus, to the last terminal of its net, and phase tracks are kept apart by free slots.

Both rows carry stubs into the lane, so the pmos row is shifted along x, in 0.05 um steps, until
none of its lane stubs comes within met1 spacing of an nmos lane stub. Two stubs of one net may
lie exactly in line. The script stops if no shift below 10 um does this.

.. list-table::
   :header-rows: 1

   * - Cell
     - Lane tracks, from the nmos side
     - Phase track length (um)
   * - lipari_ring_stage
     - inp, free, outp, free, outn, free, inn
     - 3.1 to 12.3
   * - lipari_arb_cell, lipari_arb_dummy
     - inp, three free, inn
     - 3.3 and 4.1
   * - lipari_cbuf, lipari_cbuf_load
     - in
     - 1.9

A stage output sits beside the input that moves the same way, and the two outputs, which move
opposite ways, are one free slot apart. In the ring stage the data devices, keepers and reset are
nearest the bus and the wide gating devices at the far end of each row, so no gating finger
lengthens a phase track. The inner node between a data device and its gating device is
contacted on both diffusions and joined by a channel track.

Devices are split into at least nf fingers of at most 0.9 um in the arbiters and 2.3 um in the
ring stage, and fingers that meet on the same net share their diffusion. A series pair of equal
finger count is interleaved as rail, outer gate, inner node, inner gate, output, inner gate, inner
node, outer gate, rail. The outer device of a pair is the one with a terminal on a rail. Each row
starts with a substrate or well tap and has a further tap every eight fingers, and the pmos row
sits in its own nwell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Placed
     - Size (um)
   * - lipari_arb_cell
     - one arbiter
     - 16
     - 44.4 by 11.5
   * - lipari_arb_dummy
     - spare arbiter, preamps only
     - 8
     - 26.2 by 10.2
   * - lipari_ring_stage
     - one pseudo-differential stage with keepers and reset
     - 8
     - 21.9 by 13.1
   * - lipari_cbuf
     - counter buffer
     - 2
     - 9.0 by 7.3
   * - lipari_cbuf_load
     - dummy counter-buffer load
     - 14
     - 2.8 by 3.4
   * - lipari_ring_drive
     - run, keep and reset drivers of the ring
     - 1
     - 28.4 by 17.4
   * - lipari_arb_tree
     - strobe drivers and the end-of-conversion tree
     - 1
     - 40.8 by 24.6

Floorplan
---------

The core is one column of eight slices, one for each ring stage, in the folded order s0 s7 s1 s6
s2 s5 s3 s4. Every stage-to-stage link therefore spans two slices, except s7 to s0 and s3 to s4,
which span one. A phase bus of vertical met3 lines runs up the middle of the column, with cells on
either side of it.

A slice holds exactly the cells whose phases are all terminals of its stage. Stage i drives p(i)
and p(i+8), so the slice of stage i holds the arbiter on those two outputs, the odd arbiter and
the spare arbiter that each take one output and one input of the stage, and the two counter
buffers or loads on its outputs. The side and place of each cell follow from the stage ports
that it shares. Each side of a slice is a stack of its own, and the cells of the two sides are
not aligned in tiers.

.. list-table::
   :header-rows: 1

   * - Place, from the end away from the next stage
     - West of the bus (mirrored)
     - East of the bus
   * - 0
     - arbiter on inp and outn (the spare arbiter, or a15 in the twisted slice of s0)
     - counter buffer or load on outp
   * - 1
     - arbiter on outp and inn (the odd arbiter, or b7 in the slice of s0)
     - ring stage
   * - 2
     - counter buffer or load on outn
     - arbiter on both stage outputs (the even arbiter)

The slice pitch is the taller stack of a slice with counter-buffer loads, 30.3 um (the east
stack). The slice of s0 holds the two counter buffers, which are 3.9 um taller than the loads.
It is the lowest slice, so its stacks grow downward from the pitch and leave every other slice
where it is, and the script stops if a slice taller than the pitch is anywhere else. The slices
of s4 to s7, whose next stage lies lower in the column, are stacked upside down. Every phase line
then reaches from the stage that drives it to the stage that it drives and no further. The slices
of s1 to s7 are alike apart from that reversal. The phases that touch the slice of s0 or take a
one-slice link (s7 to s0, s3 to s4) meet their cells at other distances, so every line is made as
long as the longest (75.8 um).

The outn lines (p8 to p15) take the west half of the bus and the outp lines (p0 to p7) the east
half, because an outp line has four of its six cells on the east side. Each half packs its lines
onto four tracks at a 1.2 um pitch (four lines overlap along the column), with a vss dummy line
between the halves and at each side of the bus, so that no phase line runs beside its own
complement. Phase tracks of the west cells reach their line on met2. Those of the east cells rise
to met4 beside the bus and cross to their line on met4, and the script stops if two such
crossings come closer than 0.7 um.

Every other net runs on a met3 line of a service bus on the outer side of each column of cells.
Nets that both service buses carry are joined by met4 straps above the column. The ring drivers
sit above the slices on the east side and the strobe drivers and end-of-conversion tree on the
west side.

Matching
--------

In every arbiter and spare arbiter the input pairs (Xn1 and Xn2, Xp1 and Xp2) are split into two
fingers each and placed as A B B A on a shared tail diffusion, with a dummy finger tied to the rail
at each end. The quads sit at the start of their rows, next to the west edge.
The B gates are strapped at the first contact level and the A gates at the second, and the inp
and inn tracks are four slots apart.

Ports
-----

Every port is labelled on met3 at the top of its service-bus line, in the order of the schematic.
The phase lines carry labels p0 to p15, so the benches can probe the phases of the extracted
netlist.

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

The checks below come from the signoff/lipari_core.toml run of the whole CI run of this
revision. The wire capacitance of a net is the sum of the capacitors of ``signoff extract
signoff/lipari_core.toml`` (this revision's layout) that touch it, to ground and to every other net.
The figures for a cell alone come from the same extraction of the cell written with its ports
labelled (``layout/lipari_core.py CELL``), with the stage's data devices at 4.6 um and its gating
devices at 9.2 um; the arbiter and buffer cells have not changed since.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck and Magic full rules
     - no violation
   * - LVS against the schematic without its wire estimates (build/lvs, written by make layout)
     - 1172 devices and 26 ports match
   * - Fault phase_via_left_out (tests/faults/core_phase_via.patch)
     - caught by LVS
   * - Area
     - 44,245 um2 (155.1 um by 285.3 um)
   * - Wire capacitance (Magic, whole core)
     - 5,072 fF
   * - Slice pitch
     - 30.3 um
   * - Phase line length
     - 75.8 um

.. list-table:: Wire on each phase node, whole core
   :header-rows: 1

   * - Phase
     - Wire (fF)
     - Phase
     - Wire (fF)
   * - p0
     - 33.6
     - p8
     - 31.3
   * - p1
     - 32.7
     - p9
     - 31.8
   * - p2
     - 32.0
     - p10
     - 30.7
   * - p3
     - 32.5
     - p11
     - 31.7
   * - p4
     - 31.9
     - p12
     - 30.9
   * - p5
     - 33.7
     - p13
     - 31.9
   * - p6
     - 31.8
     - p14
     - 30.8
   * - p7
     - 31.5
     - p15
     - 32.4

.. list-table:: Wire on each phase port, cells alone
   :header-rows: 1

   * - Cell
     - Port
     - Wire (fF)
   * - lipari_ring_stage
     - outp, outn
     - 4.0, 4.3
   * - lipari_ring_stage
     - inp, inn
     - 2.2, 1.8
   * - lipari_arb_cell
     - inp, inn
     - 1.8, 1.5
   * - lipari_arb_dummy
     - inp, inn
     - 1.8, 1.5
   * - lipari_cbuf_load
     - in
     - 0.6

A phase carries one stage output, one stage input, three arbiter inputs and one buffer input,
which add up to about 12 fF inside the cells. The rest is the phase line and the met2 and met4
wires that join the six cells to it across the bus.

The tau figures below come from bench core in the same whole CI run, on the extracted core
(signoff/lipari_core.toml, row core_order) and on the schematic with its 3 fF phase-wire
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
     - 147.2
     - 2.25
     - 16 of 16 stops
   * - ff_hot
     - 52.4
     - 113.7
     - 2.17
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

At ss_cold and ss_hot the second rising crossing of p0 - p8 falls at 6.71 ns and 6.46 ns of the
bench's 7.6 ns free run and there is no third, so the bench has no tau and runs no conversion.
The extracted core is far from the 60 ps LSB of the specification, and most of its phase wire
is outside the cells. The design notes give the reasons under Core layout.
