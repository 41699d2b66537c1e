Core layout
===========

The drawn core (lipari_core) is written by ``layout/lipari_core.py`` with klayout.db and is
built by ``make layout`` into build/gds/lipari_core.gds. ``make layout-png`` draws
doc/lipari_core_layout.png from it. The script reads the subcircuits of the three core netlists
and draws every MOSFET of them, so a change of W, L or nf in the netlists needs no edit of the
script. Device order along each cell row and the track order nearest the devices are written out
in the script. The floorplan is found from the connectivity of the core netlist.

Cells
-----

Each cell is one row of transistor fingers under a channel of horizontal met2 tracks. Every
source, drain and gate has its own met1 stub that runs straight up to the track of its net, and
nets whose spans do not overlap share a track. The phase tracks take the slots nearest the
devices, so the phase stubs are the shortest in the cell. Devices are split into at least nf
fingers of at most 1.5 um in the arbiters and 4 um in the ring, and fingers that meet on the same
net share their diffusion. A series pair of equal finger count is interleaved as rail, outer gate,
inner node, inner gate, output, inner gate, inner node, outer gate, rail. The outer device of a
pair is the one with a terminal on a rail, whatever its place in the netlist. Where the two
devices of a pair have different finger counts, they are drawn one after the other and their
inner nodes are tied by a short track. Each nmos run starts with a substrate tap and each pmos run
sits in its own nwell with an n tap, with a further tap every eight fingers.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Placed
   * - lipari_arb_cell
     - one arbiter
     - 16
   * - lipari_arb_dummy
     - spare arbiter, preamps only
     - 8
   * - lipari_ring_stage
     - one pseudo-differential stage with keepers and reset
     - 8
   * - lipari_cbuf
     - counter buffer
     - 2
   * - lipari_cbuf_load
     - dummy counter-buffer load
     - 14
   * - lipari_ring_drive
     - run, keep and reset drivers of the ring
     - 1
   * - lipari_arb_tree
     - strobe drivers and the end-of-conversion tree
     - 1

Floorplan
---------

The core is one column of eight slices, one for each ring stage, in the folded order s0 s7 s1 s6
s2 s5 s3 s4. Every stage-to-stage link therefore spans two slices, except s7 to s0 and s3 to s4,
which span one. A short phase bus of vertical met3 lines runs up the middle of the column, with
cells on either side of it.

A slice holds exactly the cells whose phases are all terminals of its stage. Stage i drives p(i)
and p(i+8), so the slice of stage i holds the arbiter on those two outputs, the odd arbiter and
the spare arbiter that each take one output and one input of the stage, and the two counter
buffers or loads on its outputs. The side and tier of each cell follow from the stage ports that
it shares.

.. list-table::
   :header-rows: 1

   * - Tier
     - West of the bus (mirrored)
     - East of the bus
   * - 0
     - arbiter on the stage input inp (the spare arbiter, or a15 in the twisted slice of s0)
     - ring stage
   * - 1
     - arbiter on the stage input inn (the odd arbiter, or b7 in the slice of s0)
     - arbiter on both stage outputs (the even arbiter)
   * - 2
     - counter buffer or load on outn
     - counter buffer or load on outp

Every slice has the same tiers and the same pitch, so every phase meets the same cells at the
same distances. Each phase line runs from its stage output in one slice to the next stage's input
in another. Every line is made as long as the longest (84 um). The outp lines (p0 to p7) and the
outn lines (p8 to p15) are packed onto four tracks each at a 1.2 um pitch, with a vss dummy line
between the two groups and at each side of the bus, so that no phase line runs beside its own
complement. Phase tracks of the west
cells reach their line on met2. Those of the east cells rise to met4 beside the bus and cross to
their line on met4, and the script stops if two such crossings come closer than 0.7 um.

Every other net runs on a met3 line of a service bus on the outer side of each column of cells.
Nets that both service buses carry are joined by met4 straps above the column. The ring drivers
sit above the slices on the east side and the strobe drivers and end-of-conversion tree on the
west side.

Matching
--------

In every arbiter and spare arbiter the input pairs (Xn1 and Xn2, Xp1 and Xp2) are split into two
fingers each and placed as A B B A on a shared tail diffusion, with a dummy finger tied to the rail
at each end. The quads sit at the cell edge that faces the phase bus. The inp and inn tracks take
the second and fourth slots of the channel, with a free slot on either side, and are cut to the
same length.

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

The checks below come from ``signoff run signoff/lipari_core.toml`` of this revision. The wire
capacitance is summed from the capacitors of ``signoff extract signoff/lipari_core.toml`` that
touch each net, to ground and to every other net.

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
     - 58,728 um2 (208.7 um by 281.5 um)
   * - Wire capacitance (Magic, whole core)
     - 7,668 fF
   * - Wire capacitance a phase node, p0 to p7
     - 66.5 to 73.8 fF
   * - Wire capacitance a phase node, p8 to p15
     - 72.1 to 78.6 fF
   * - core_order (bench core, extracted)
     - not measured at any corner, because the bench's 7.6 ns free run finds no third rising
       crossing of p0 - p8 (the second falls at 6.76 ns at tt and 5.68 ns at ff_hot, and at
       neither slow corner is there a second one)

The free-running tau below comes from the circuit of the core bench with its free run lengthened
to 16 ns and the conversions left out, run by ``signoff sim ... core --corner tt`` on the
extracted core (signoff/lipari_core.toml) and on the schematic with its 3 fF phase-wire estimates
(signoff/lipari.toml). It is not a bench of the project, and the other corners were not run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic tau (ps)
     - Extracted tau (ps)
     - Ratio
   * - tt
     - 83.3
     - 236.7
     - 2.84

The extracted core is far from the 60 ps LSB of the specification. The phase nodes carry
more wire than devices, and most of it is inside the cells. The design notes give the split
under Core layout.
