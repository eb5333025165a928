Cell generator
==============

``slategen`` (Rust, ``gen/``) turns a schematic into a layout in six stages. Each cell
is built from ``cells/NAME.spice`` and ``tech/slate.toml`` alone, and the same inputs
always give the same bytes.

.. list-table::
   :header-rows: 1

   * - stage
     - module
     - what it does
   * - read
     - ``netlist.rs``
     - one ``.subckt`` of ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``
       instances; every error names the file and line
   * - fold
     - ``fold.rs``
     - the fewest fingers under the finger limit, each 0.42 um or more
   * - place
     - ``place.rs``
     - column and flip of every finger (a CP model)
   * - route
     - ``route.rs``
     - li1 and met1 on the half-site grid (a CP model)
   * - draw
     - ``draw.rs``
     - diffusions, gates, pads, contacts, wells, implants, rails and labels
   * - write
     - ``gds.rs``, ``mag.rs``
     - ``build/gds/NAME.gds`` and ``build/mag/NAME.mag`` from one list of shapes

Usage is ``slategen [--solver cpsat|z3] [--out build] cells/NAME.spice``. A fixed
placement can be given with ``--placement FILE`` (``tests/cases/template_cell.place``
is the one in use), which skips the placement model. Every solve is recorded, with its
status, model size and deterministic work, in ``build/gen/NAME.json``.

Placement
---------

A W-site cell has gate positions 1 to W-2. A Boolean per finger, position and flip
places every finger once, at most one per row and position, and an N and a P finger in
one column share their gate. Fingers one or two positions apart in a row share the
diffusion (a contact column or a one-site strap column), so their facing terminals must
be the same net. Further apart the diffusion is broken. Fingers of one device, and
devices with the same nets and width, keep their index order. Every net on both
diffusions must own a strap: a cell end, an empty strap column, or a column where both
rows have its contact (a met1 strap). The objective counts met1 straps at 1000 each and
adds the span of every net in half-site columns. Placement is solved to OPTIMAL.

The search starts at W = (the larger finger count of the two rows) + 2 sites.

Routing
-------

The grid has li1 and met1 nodes at x = 0.24 k and on every met1 track from 1 to 7, li1
edges both ways, met1 edges along the tracks and across them at contact columns, and an
mcon at every node. Each element has its rectangle. Two elements (or an element and a
fixed shape) closer than the layer spacing (li1 0.175 um, met1 0.14 um, mcon 0.19 um) may
not carry different nets, and may carry one net only where a third element of that net
covers the gap between them, so that no notch is left. A unit flow runs from one fixed
shape of each net to each other fixed shape, and for a signal port that crosses one
track only, to a node on another track. Islands that a solution leaves are dropped.

Wire length counts li1 edges at 2 (along) and 3 (across), met1 at 6 and 9, and an mcon
at 4. Routing is a sequence of decisions: is there a routing with wire length at most B?
The first step has no bound, and each next step sets B to the last length less 4. The
objective is given to the solver only to steer it toward a short answer. A step is
decided when it returns a routing (the answer is yes) or INFEASIBLE (no). The sequence
ends when a step is INFEASIBLE, when the solver proves its answer the least under the
bound, or after 6 tightened steps, so the layout is within one step (4) of the shortest
routing whenever it ends by proof.

Limits and attempts
-------------------

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - solver
     - OR-Tools CP-SAT 9.15.6755, one worker, seed 1 (z3 with ``--solver z3``)
   * - placement limit
     - 20 deterministic units per solve (``max_deterministic_time``; z3: 20 million
       rlimit)
   * - routing limit
     - 60 deterministic units per step
   * - routing steps per placement
     - at most 7 (one unbounded, 6 tightened)
   * - placements per width
     - 8
   * - widenings
     - 3 (four widths in all)

A placement that is not proved OPTIMAL, and a routing step that ends UNKNOWN, fail the
cell at once with the model's size and the limit in the message. When routing is
INFEASIBLE, the placement's net sequence and its mirror image are cut from the
placement model and the next placement is tried. When placement is INFEASIBLE, or
eight placements have failed to route, the cell is widened by one site. After three
widenings the cell fails with the last status. The generation budget per cell is the
product of these: 32 placement solves of 20 units and 224 routing steps of 60 units,
14,080 deterministic units at most.

Measured
--------

From ``make lib`` at commit bf720c4 on the development machine (8 cores). The time
includes one Python start for each solve. ``make bench`` draws every cell afresh and
prints the same table.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - solves
     - routing model (variables, constraints)
     - deterministic work
     - time (s)
   * - inv_1
     - 3
     - 2
     - 288, 588
     - 0.003
     - 2.1
   * - conb_1
     - 4
     - 2
     - 1454, 6504
     - 0.243
     - 2.2
   * - tap_1
     - 1
     - 0
     - drawn from the template
     - 0
     - 0.02
