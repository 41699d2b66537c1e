Core layout
===========

The drawn core (lipari_core) is written by ``layout/lipari_core.py`` with klayout.db and is
built by ``make layout`` into build/gds/lipari_core.gds. ``make layout-png`` draws
doc/lipari_core_layout.png from it. The script reads the subcircuits of the three core netlists
and draws every MOSFET of them, so a change of W, L or nf in the netlists needs no edit of the
script. Device order along each cell row, the track order nearest the devices and the floorplan
are written out in the script.

Cells
-----

Each cell is one row of transistor fingers under a channel of horizontal met2 tracks. Every
source, drain and gate has its own met1 stub that runs straight up to the track of its net, and
nets whose spans do not overlap share a track. Devices are split into at least nf fingers of at
most 1.5 um in the arbiters and 4 um in the ring, and fingers that meet on the same net share their
diffusion. A series pair of equal finger count (the data and gating devices of a ring stage) is
interleaved as rail, data gate, inner node, gating gate, output, gating gate, inner node, data gate,
rail. The two inner nodes are contacted and tied by a short track, because the schematic has one
inner node a stack. Each nmos run starts with a substrate tap and each pmos run sits in its own
nwell with an n tap, with a further tap every eight fingers.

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
   * - lipari_arb_cell_tied
     - lipari_arb_cell with every terminal on its rail
     - 4, at the ends of the arbiter arrays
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

The phase bus runs up the middle of the core on met3, with p0 to p15 in order at a 0.8 um pitch
and a vss dummy line at each end. The even arbiters and the ring stages are stacked on its left,
with the ring drivers above them, and the odd and spare arbiters on its right, with the strobe
drivers and end-of-conversion tree above them. The counter buffers and their dummy loads form a
third stack beyond the right one. Every phase therefore carries the same set of loads: two
ring-stage ports and one even arbiter input in the left stack, one odd and one spare arbiter input
in the right stack and one buffer input in the third.

Phase tracks of the left stack cross the whole bus on met2. Those of the other two stacks rise to
met4 beside their own stack and cross the whole bus on met4, so every connection of a stack has the
same length. A tied arbiter (lipari_arb_cell_tied) closes each arbiter array at both ends. Every
other net runs on met3 lines of a service bus on the outer side of each stack, and nets that more
than one service bus carries are joined by met4 straps above the core.

Matching
--------

In every arbiter and spare arbiter the input pairs (Xn1 and Xn2, Xp1 and Xp2) are split into two
fingers each and placed as A B B A on a shared tail diffusion, with a dummy finger tied to the rail
at each end. The quads sit at the cell edge that faces the phase bus, and the inp and inn tracks are
placed above the preamp nodes with a free slot on either side, and cut to the same length.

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

The checks below come from the whole CI run of this revision (``signoff run
signoff/lipari_core.toml`` on a clean clone, 2026-12-21), except the wire capacitance, which is
summed from ``signoff extract`` of the layout with the 1.5 um arbiter latch.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck and Magic full rules
     - no violation
   * - LVS against the schematic without its wire estimates (build/lvs, written by make layout)
     - 1172 devices and 26 ports match
   * - Area
     - 53,742 um2
   * - Wire capacitance (Magic, whole core)
     - 7,660 fF
   * - Wire capacitance a phase node
     - 118.5 to 127.4 fF
   * - core_order (bench core, extracted)
     - not measured at any corner, because the bench's 7.6 ns free run finds no third crossing
       of p0 - p8

The free-running tau below comes from the circuit of the core bench with its free run lengthened to
32 ns, run by ``signoff sim`` at each corner on the extracted core and on the schematic without
its wire estimates, both with the 1.5 um arbiter latch, which does not load the phases. It is not
a bench of the project.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic tau (ps)
     - Extracted tau (ps)
     - Ratio
   * - tt
     - 78.1
     - 282.8
     - 3.6
   * - ss_cold
     - 110.4
     - 429.6
     - 3.9
   * - ss_hot
     - 109.4
     - 403.1
     - 3.7
   * - ff_hot
     - 61.6
     - 212.8
     - 3.5

The extracted core is far from the 60 ps LSB of the specification, because the phase nodes carry
about four times their device load in wire. The cause and the limit of this cell style are given
in the design notes, under Core layout.

