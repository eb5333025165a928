The ncl_add4 block
==================

``ncl_add4`` is a dual-rail 4-bit NCL ripple-carry adder with completion detection, and
it is the block that proves the library in a placed and routed design. Its structural
netlist ``block/ncl_add4.v`` is written by ``block/netlist.py``, so it grows with the
library by editing one generator.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - a0[3:0], a1[3:0]
     - input
     - operand A, dual rail (a1 asserted means 1)
   * - b0[3:0], b1[3:0]
     - input
     - operand B, dual rail
   * - c0, c1
     - input
     - carry in, dual rail
   * - s0[3:0], s1[3:0]
     - output
     - sum, dual rail
   * - co0, co1
     - output
     - carry out, dual rail
   * - done
     - output
     - 1 when every output pair holds DATA, 0 when every output is NULL
   * - ko
     - output
     - the inverse of done, the acknowledge for the stage before

Each bit forms generate G = th22(a1, b1), kill K = th22(a0, b0), propagate
P = th12(th22(a1, b0), th22(a0, b1)) and N = th12(G, K). The sum is
s1 = th12(th22(P, c0), th22(N, c1)) and s0 = th12(th22(P, c1), th22(N, c0)). For now
every bit carries with th23w2, co1 = th23w2(G; P, c1) and co0 = th23w2(K; P, c0), so a
carry asserts as soon as G or K does, without waiting for the carry in. Each output rail
leaves the block through a buf_2. Completion reads the driven outputs: th12 of each of
the five output pairs, th33 of the first three and th22 of the last two, and a th22 of
those two. inv_1 turns that node into ko, and inv_2 turns ko into done, so done leaves
the block at twice the drive. One spare of each logic cell has its inputs tied to NULL
by conb_1's LO, for metal fixes. The th23 carries of bits 0 and 2 join when th23_1
exists.

.. list-table::
   :header-rows: 1

   * - cell
     - count
     - where
   * - th22_1
     - 35
     - 8 a bit, 2 in the completion tree, 1 spare
   * - th12_1
     - 22
     - 4 a bit, 5 on the output pairs, 1 spare
   * - buf_2
     - 11
     - the 10 output rails, 1 spare
   * - th23w2_1
     - 9
     - 2 a bit, 1 spare
   * - th33_1
     - 2
     - the completion tree, 1 spare
   * - inv_1
     - 2
     - ko and a spare
   * - inv_2
     - 2
     - done and a spare
   * - conb_1
     - 1
     - the NULL tie of the spares

Testbench
---------

``block/tb_ncl_add4.v`` runs the netlist in Icarus with the cells' Verilog models and
their specify delays (``-gspecify``). Every one of the 512 input words is applied as a
NULL wave and then a DATA wave, whose nine inputs arrive one at a time, 5 ns apart, in an
order shuffled from a fixed seed (``+seed``, 1 unless given). Whenever an output rail
asserts, the testbench checks that the inputs that have arrived already decide its pair,
whatever the missing ones turn out to be, and that it is the right rail. It also checks
that done rises only with every pair at DATA, falls only with every output at NULL, that
ko is its inverse, and that the final sum and carry are right. ``tests/test_block.py``
runs it in ``make check``, and runs it again on a copy patched with
``tests/faults/block_th12.patch`` (the generate gate of bit 0 as a th12), which must
fail. On the structural netlist the testbench passes, and the patched copy fails with
1213 errors, the first being sum bit 0 asserting before its last needed input (a run of
the testbench on the patched copy at the commit that brought it in).

``tests/test_block.py`` also runs the testbench on the routed netlist
(``6_final.v``, with the tap and fill cells), where it passes as well.

Placement and routing
---------------------

``make block`` places and routes the netlist with the OpenROAD flow scripts
(``block/config.mk``). The netlist goes in through ``SYNTH_NETLIST_FILES``, so synthesis
leaves it as it is. ``block/write_platform.py`` writes the platform into
``build/platform/slate`` at build time, and nothing of it is committed:

- the sky130hs technology LEF with nwell and pwell added as masterslice layers, because
  without them the reader drops VPB and VNB,
- the sky130hs tracks, power grid, tap rule (every 14 um), RC and KLayout files as they
  lie,
- our merged LEF, the typical Liberty, the cells' GDS and ``block/platform.mk``,
- a LEF/DEF layer map (``block/slate.map``) for the merge into GDS. The sky130hs KLayout
  technology maps no routing layer with the KLayout of this machine, so without the map
  the routes land on layers 3/0 to 14/0, where no deck sees them.

tap_1 is the tap cell, conb_1 the tie cell and fill_1 and fill_2 the fill cells.
``block/keep.tcl`` runs before the floorplan. It connects the supplies first, because
nothing can be connected to a dont_touch instance afterwards, and then puts
``set_dont_touch`` on every instance, so the floorplan step keeps the spares and their
tie. After routing, ``block/masters.tcl`` lists the masters in ``6_final.odb`` and fails
if a row cell of the library is missing.

The flow asks for a buffer in the resizer, the timing repair and clock tree synthesis.
SLATE has buf_2, but a buffer that the flow inserts would change the netlist that the
testbench and the completion tree were written for, and the design has no clock, so
``block/no_buffer.tcl`` replaces those three steps with a message and the configuration
skips the rest of the repair (``REMOVE_ABC_BUFFERS``, ``SKIP_CTS_REPAIR_TIMING``,
``SKIP_INCREMENTAL_REPAIR``, ``DONT_BUFFER_PORTS``, and global placement without timing).
``block/ncl_add4.sdc`` bounds every path from an input to an output at 10 ns, since NCL
has no clock period.

The core keeps 2 um from the die edge (``CORE_MARGIN``). An IO pin on met3 reaches
0.8 um in from the die edge, and the met3 pads where a met4 strap of the power grid
meets the rails reach up to 0.8 um out of the core. With the default margin of 1 um,
once th22_1 was drawn in 11 sites, the last strap sat at the core edge and three pins
came 0.27 um from its pads, which met3.2 (0.3 um) refuses. The flow's own router did
not see them, and ``routed`` failed in Magic's and the kit's KLayout DRC.

The Liberty gives ``default_max_transition``, the slowest input edge of its tables.
Without any slew limit, OpenSTA gave the flow's metrics report a limit that changed
from run to run (5.7e34, 4.6e11 and minus infinity were seen), and two runs stopped
with a Tcl domain error in that report, once after global routing and once after clock
tree synthesis.

The figures below are from ``make block`` and ``signoff run signoff/slate.toml`` on the
tree of commit cc0bc14, with inv_2, buf_2 and th33_1 in the netlist.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 60.0 um by 60.0 um, core 2941 um2 in 16 rows
   * - cells of the netlist
     - 84, 1255 um2, 43 % of the core
   * - instances after the flow
     - 648, with 27 tap_1, 491 fill_2 and 46 fill_1
   * - detailed route
     - 1152 um of wire, 0 violations
   * - signoff ``routed``
     - every row cell used as now drawn, DRC clean in Magic and in the kit's KLayout
       deck, LVS 783 devices matched

The router places its li1-to-met1 vias from the LEF alone. Magic writes no cut layer
into the LEF, so ``scripts/lef.tcl`` adds every mcon of a cell that is off the rails as
an obstruction. Without them a router via sat 0.07 um from an mcon of th23w2_1
(mcon.2).
