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
       instances. Every error names the file and line, and a net that reaches one
       device only and is no port (a mistyped gate name, say) is refused
   * - fold
     - ``fold.rs``
     - the fewest fingers under the finger limit, each 0.42 um or more
   * - place
     - ``place.rs``
     - column and flip of every finger (a CP model)
   * - route
     - ``route.rs``
     - li1 and met1 on the half-site grid (CP models)
   * - draw
     - ``draw.rs``
     - diffusions, gates, pads, contacts, wells, implants, rails and labels
   * - write
     - ``gds.rs``, ``mag.rs``
     - ``build/gds/NAME.gds`` and ``build/mag/NAME.mag`` from one list of shapes

Usage is ``slategen [--solver cpsat|z3] [--out build] cells/NAME.spice ...``. A fixed
placement can be given with ``--placement FILE`` (``tests/cases/template_cell.place``
is the one in use). It skips the placement search, but the placement model still checks
it with every finger pinned. Every solve is recorded, with its status, model size,
deterministic work and wall time, in ``build/gen/NAME.json``, and a cell that fails
leaves that record too, with the reason.

Placement
---------

A W-site cell has gate positions 1 to W-2. A Boolean per finger, position and flip
places every finger once, at most one per row and position, and an N and a P finger in
one column share their gate. Fingers one or two positions apart in a row share the
diffusion (a contact column or a one-site strap column), so their facing terminals must
be the same net. Further apart the diffusion is broken. A break therefore always leaves
two empty positions. One empty position is not enough, because the two contacted
diffusion ends beside it are 0.19 um apart, under difftap.3 (0.27 um).

Every net on both diffusions must own a strap: a cell end, an empty strap column, or a
column where both rows have its contact (a met1 strap). Nets passing over a half-column,
that is with a terminal on each side of it, must also fit the met1 tracks. Seven tracks
cross every half-column, and we keep one for the pieces that end there, so at most
``passing`` (6) nets may pass anywhere. A met1 strap covers its column from track 1 to
track 6, so at most ``passing_strap`` (1) other net may pass over it.

Held contacts
~~~~~~~~~~~~~

A diffusion contact with gates on both sides can only leave its row through an mcon on
met1, because li1 beside it comes within 0.07 um of the neighbouring contacts and pads.
When such a contact sits between two contacts of another net in the same row, it is
held, and the outer net's route must cross its own. A contact beside a site with no gate
in either row is never held, because it can leave on li1 through that site, and neither
is a series node of two fingers that share its contact column, which gets no contact
(``tests/cases/aoi21.spice`` with ``aoi21_shared.place``).

A held contact often routes all the same, wherever the outer net can cross on li1 at
some open site. th22_1 is drawn in 11 sites with held contacts, where the rule would
take 14. Refusing every held contact in placement
is therefore stricter than routing needs, and it costs sites. It also keeps placements
that would never route away from the router. Which of the two matters more depends on
the cell, so ``[held_contacts]`` of ``tech/slate.toml`` sets the rule for each cell by
name: ``refused`` keeps it in the placement model and ``allowed`` leaves held contacts
to routing. A cell with no setting fails with its name, and so does a value that is
neither. Each build runs one placement search with its cell's setting. A search that
sent rule-free placements to routing first and fell back to the rule would spend the
cell limit of th23_1 and th23w2_1 on widths where nothing routes, as their rule-free
runs below do.

The setting of each cell comes from two runs of ``make bench``, one with every cell set
to ``refused`` (``HELD=refused``) and one with every cell set to ``allowed``
(``HELD=allowed``), each on one core at commit @COMMIT@. A cell takes the setting that
draws it in fewer sites, and ``refused`` where both draw the same width, because it sends
fewer placements to the router and spends less work.

@HELD_TABLE@

A rule that also asked the outer contacts to be held made th23_1's placement model too
expensive to decide within its limit, so the rule stays as it is where it is refused.

Interchangeable fingers keep their index order, and of a placement and its mirror image
only the one with the first finger in the left half is taken. The objective is the
fewest met1 straps. An estimated wire length used to come second, but it made the
optimum of th23_1 far harder to prove, and the router shortens every net itself.

The search starts at the least width that the rows allow. Each row needs as many
diffusion segments as its nets and fingers need trails (half the odd-degree nets of each
connected part, or one), and segments are two positions apart. It then widens one site
at a time, at most ``extra_sites`` (6) sites past that start. The bound was 4 until the
sizing study. Three reset PMOS of 2 um in series fold into six fingers whose inner nodes
can only alternate, and th23w2_1 with such a stack first places at 20 sites, 5 past its
least width. When a placement does not
route, its net sequence and its mirror image are cut from the model and the next
placement at that width is tried, up to eight. A cut names a parallel group instead of
its gates (fingers of one row that join the same two nets through different gates), so a
placement with parallel gates permuted is not tried again. That is a guess, not a proof.
The permuted placement moves the gate nets against their other columns and may route
where the first did not, but trying it would often spend an attempt on the same
congestion.

Routing
-------

The grid has li1 and met1 nodes at x = 0.24 k and on every met1 track from 1 to 7, li1
edges both ways, met1 edges along the tracks and across them at contact columns, and an
mcon at every node. Each element has its rectangle. Two elements (or an element and a
fixed shape) closer than the layer spacing (li1 0.175 um, met1 0.14 um, mcon 0.19 um) may
not carry different nets, and may carry one net only where a third element of that net
covers the gap between them, so that no notch is left.

Each net is first confined to its region, the half-columns of its own shapes and
``region_margin`` (2) more on each side. Only when that model is INFEASIBLE is the net
given the whole cell. Before any solve, a search over the allowed elements of each net
alone checks that it can reach all its pieces, so a hopeless scope costs no solve.

The first routing takes every net together as a decision with no objective. One shared
flow per net carries a unit from its first piece to each other piece (and, for a signal
port that crosses one track only, to a node on another track). A model with no objective
is OPTIMAL as soon as it holds an answer, so this solve is decided either way. Islands
that the answer leaves are dropped.

Then come up to ``passes`` (3) passes. In each, every net in turn is routed alone, with
the other nets held and every element near them taken away, to its proved least wire
length, and the new route is kept when it is shorter. Here each piece gets a unit flow
of its own, which bounds the length far better than a shared flow. The routing has
settled when a pass changes nothing. Wire length counts li1 edges at 2 (along) and 3
(across), met1 at 6 and 9, and an mcon at 4.

Via spots
~~~~~~~~~

The block router reaches a pin by dropping an mcon and a via1 onto it, and the via1's
met1 landing is 0.32 um along the track and 0.26 um across it (via.1a, via.4a and
via.5a). Centred on a track, that landing comes 0.125 um from met1 on the next track,
under the 0.14 um met1 space. A cell whose in-cell met1 runs on both neighbours of every
track crossing of a pin therefore leaves the block router no clean via there, and it
then routes on met1 through the cell to find one. When th22_1 was first drawn in 11
sites, with held contacts allowed, its pins A and B had no such crossing, and
``make block`` ended detailed routing with 71 met1 shorts and spacing faults, every one
against the cell's vertical met1 strap beside the input pad bars.

Every routing model therefore keeps a via spot for each signal port: a track crossing of
the port's own fixed li1 (a pad bar or a contact strip) whose landing keeps the met1
space from every other net's met1. The spots kept for different ports also keep that
space from each other, because the block router lands on all pins of a cell at once.
The rule holds in the first routing and in every pass, where the nets held still count
against the spots of the net being rerouted. The rule is stricter than the block router
needs, because the router can also land off the track or leave the pin on met1, and the
cells drawn before the rule routed in the block with no clean spot on some inputs. It
costs th33_1 one site (12 instead of 11, ``doc/template.rst``) and leaves every library
cell at its width. With it the block routes with no violation
(``doc/block.rst``).

Once the routing has settled, no net can be shortened while the others stay, which is
weaker than the least total length. A routing that has not settled after the last pass
is still used, and ``slategen`` says so in its summary line and record. We gave up the
least total length because bounding it gives a model as large as the first routing and
far harder to decide, while each net alone proves its least length in a fraction of a
unit (``make bench`` below).

Solver
------

``solver/solve.py`` runs as one process per ``slategen`` run and takes one request a
line, so the Python start and the import of OR-Tools are paid once per run. slategen
writes each model in CP-SAT's own protobuf text format, which CP-SAT parses in C++;
building the same model through the Python API took longer than solving it. z3 gets the
model as JSON. Only OPTIMAL and INFEASIBLE are used. UNKNOWN, or FEASIBLE when the limit
was reached, fails the cell at once with the model's size and the limit in the message.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - solver
     - OR-Tools CP-SAT 9.15.6755, one worker, seed 1, ``cp_model_probing_level`` 0
       (z3 with ``--solver z3``)
   * - placement limit
     - 20 deterministic units per solve (``max_deterministic_time``, or 20 million rlimit
       under z3)
   * - routing limit
     - 60 deterministic units per solve
   * - cell limit
     - 120 deterministic units over all the solves of one cell
   * - widths
     - the least width and up to 4 more sites
   * - placements per width
     - 8
   * - routing per placement
     - the region scope, and the cell scope if the region is INFEASIBLE. Each scope is one
       decision and at most 3 passes of one solve per net

With CP-SAT's default probing, ``make bench`` at commit 8504851 took 18.0 s for
th23w2_1 and 43.1 s for th23_1 on one core, and level 0 brought them to the figures
below.

The product of the limits and attempts is 5 widths of 8 placements, each one placement
solve of 20 units and two scopes of (1 + 3 N) routing solves of 60 units for N routed
nets. That is far too much for a cell with a dozen nets, so the cell limit stops a cell
as soon as its solves have spent 120 units, which bounds its work at 180 units (the last
solve may take its whole limit). The measured work below is what the cells take.

Measured
--------

From four runs of ``make bench`` on single cores of the development machine: two at
commit b0ddc36 (cores 2 and 5), one at c31a509 (core 2) and one at 7dd6c7c (core 6). Each
cell is drawn in its own run, so each pays one Python start. The four runs gave the same
layouts and the same work, and the time column gives the least and the most of them. ``places`` counts placement
solves, ``vars`` and ``cons`` are the size of the first routing model, and ``work`` is the
sum of CP-SAT's deterministic time.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - places
     - solves
     - vars
     - cons
     - work
     - time (s)
   * - inv_1
     - 3
     - 1
     - 4
     - 239
     - 492
     - 0.005
     - 0.9 to 1.1
   * - conb_1
     - 4
     - 1
     - 8
     - 1,363
     - 5,497
     - 0.114
     - 1.6 to 1.7
   * - th12_1
     - 6
     - 2
     - 9
     - 1,517
     - 6,285
     - 0.084
     - 1.7 to 2.0
   * - th22_1
     - 10
     - 1
     - 20
     - 4,276
     - 20,102
     - 1.627
     - 7.8 to 8.6
   * - th23w2_1
     - 14
     - 3
     - 28
     - 8,334
     - 40,324
     - 2.953
     - 10.0 to 12.5
   * - th23_1 (case)
     - 17
     - 4
     - 23
     - 9,915
     - 47,814
     - 20.309
     - 32.5 to 40.3
   * - th33_1 (case)
     - 12
     - 3
     - 25
     - 6,513
     - 31,493
     - 2.041
     - 9.9 to 12.0

tap_1, fill_1 and fill_2 are drawn from the template with no solve. th23_1 spends 14 of its 20 units
proving that 14, 15 and 16 sites hold no placement.
