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
     - the fewest fingers under the finger limit, each 0.42 um or more, written out as
       ``build/fold/NAME.spice``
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

Usage is ``slategen [--solver cpsat|z3] [--out build] cells/NAME.spice ...``. Every solve
is recorded, with its status, model size, deterministic work and wall time, in
``build/gen/NAME.json``, and a cell that fails leaves that record too, with the reason.

The fold stage's netlist, ``build/fold/NAME.spice``, has every finger as a device of its
own. A device on one finger keeps its name, and the fingers of a folded one are named
``NAME_F1``, ``NAME_F2`` and so on (th12_1's 1.615 um ``XPB`` becomes ``XPB_F1`` of
0.810 um and ``XPB_F2`` of 0.805 um). This is what the sizing study simulates, because the
kit's models depend on the finger width (``doc/sizing.rst``). The schematics keep one line
per device, so the generator still knows which fingers form one device. ``--fold`` writes
this netlist alone and places nothing.

A placement can be given with ``--placement FILE`` (``tests/cases/template_cell.place`` is
a hand placement). It skips the placement search, but the placement model still checks it
with every finger pinned, and routing is solved afresh. A file ``NAME.place`` beside the
schematic is used the same way without the option, which is how recorded placements
(below) reach every build. ``--search`` ignores such a file.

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

Nor is the middle contact of a folded device held by the device's other net, when the
two fingers beside it are that device's own. The device acts as one wide transistor: the
middle contact leaves on its own column through an mcon, and the outer net crosses over
it on met1. This is what lets a folded device sit side by side with held contacts refused
(below). Parallel devices that join the same two nets get no such exemption. When they
alternate their contacts, as in ``tests/cases/parallel_three.spice``, they stay held.
Two trial builds from a scratch copy of the generator, which was not committed, freed
them as well:

.. list-table::
   :header-rows: 1

   * - trial
     - th33_1
     - th23_1
   * - parallel devices freed in both rows, folded devices always side by side
     - 12 sites, 13.369 units (four placements at 11 sites, none routed)
     - the cell limit spent routing at 19 sites
   * - parallel devices freed in the P row only, on the tree of commit 367275e
     - 14 sites, 37.711 units
     - not run to the end

In both, placements at the narrower widths reached the router and did not route, so the
exemption stays with folded devices. ``tests/cases/fold_held.spice`` places Z between
two contacts of M beside the two fingers of XNA, in both mirror images. In
``tests/cases/held_pair.spice``, M sits between two contacts of Z, with Z and M joined on
one side and M and W on the other, and that contact stays held in both mirror images.

A held contact often routes all the same, wherever the outer net can cross on li1 at
some open site. th22_1 at its widths of commit 12cc67e
(``tests/cases/th22_frozen.spice``) is drawn in 11 sites with held contacts, where the
rule would take 13. Refusing every held contact in placement is therefore stricter than
routing needs, and it costs sites. It also keeps placements that would never route away
from the router. Which of the two matters more depends on
the cell, so ``[held_contacts]`` of ``tech/slate.toml`` sets the rule for each cell by
name: ``refused`` keeps it in the placement model and ``allowed`` leaves held contacts
to routing. A cell with no setting fails with its name, and so does a value that is
neither. Each build runs one placement search with its cell's setting. A search that
sent rule-free placements to routing first and fell back to the rule would spend the
cell limit of th23_1 and th23w2_1 on widths where nothing routes, as their rule-free
runs below do.

The setting of each cell comes from two runs of ``make bench``, one with every cell set
to ``refused`` (``HELD=refused``) and one with every cell set to ``allowed``
(``HELD=allowed``), each on one core on the tree of commit 367275e, while the sizing
search ran on seven other cores. A cell takes the setting that draws it in fewer sites,
and ``refused`` where both draw the same width, so that only placements that keep the
rule reach the router. th22_1 is the exception. It draws in 10 sites either way, and it
keeps ``allowed`` because its sizing was confirmed drawn and extracted with that setting
(``study/widths.toml``). With ``refused`` its layout would change, and its study figures
would have to be measured again. The folded cases and the new study cell were drawn with each setting
in runs of their own (``slategen --search`` on one core, on the tree of commit 02b8b9b, or
the search's drawings of the same sizings), and the 14-device ones take ``allowed``, as
does th23w2_1's 14-device form in the search (``study_th23w2_1_form14_ratio``). The
folded 16-device cases keep their cell's ``refused``, since neither setting draws them.
The single-finger study cell that this page replaced drew in 13 sites refused and 11
allowed.

.. list-table::
   :header-rows: 1

   * - cell
     - refused: sites, work
     - allowed: sites, work
     - setting
   * - inv_1
     - 3, 0.002
     - 3, 0.002
     - refused
   * - conb_1
     - 4, 0.104
     - 4, 0.104
     - refused
   * - th12_1
     - 8, 0.758
     - 8, 1.135
     - refused
   * - th22_1
     - 10, 1.629
     - 10, 4.302
     - allowed, kept (below)
   * - th23w2_1 (16 devices, as shipped before)
     - 18, 31.344
     - stops at the cell limit (121.5 units) routing at 19 sites
     - refused
   * - th23_1 (case)
     - 17, 19.799
     - stops at the cell limit (120.9 units) routing at 18 sites
     - refused
   * - th33_1 (case)
     - 12, 1.878
     - 12, 15.200
     - refused
   * - th22_frozen (case)
     - 13, 2.851
     - 11, 11.047
     - allowed
   * - study_inv_1_centred
     - 3, 0.002
     - 3, 0.002
     - refused
   * - study_th12_1_centred
     - 8, 0.758
     - 8, 1.135
     - refused
   * - study_th22_1_centred
     - 10, 3.229
     - 10, 1.915
     - allowed
   * - study_th23w2_1_centred (14 devices, folded, as this page leaves it)
     - placement at 20 sites undecided at its limit
     - 16, 14.115
     - allowed
   * - th23w2_form14_folded_centred (case, the same sizing)
     - placement at 20 sites undecided at its limit
     - 16, 14.115
     - allowed
   * - th23w2_form14_folded_ratio (case)
     - placement at 18 sites undecided at its limit
     - the cell limit spent (125.2 units) at 16 sites
     - allowed
   * - th23w2_folded_ratio (case)
     - placement at 18 sites FEASIBLE at its limit
     - the cell limit spent (121.7 units) routing at 17 sites
     - refused
   * - th23w2_folded_centred (case)
     - placement at 19 sites undecided at its limit
     - placement at 17 sites FEASIBLE at its limit
     - refused

A rule that also asked the outer contacts to be held made th23_1's placement model too
expensive to decide within its limit, so the rule stays as it is where it is refused.

Folded devices
~~~~~~~~~~~~~~

At each width, the search first places each folded device with its fingers side by side,
the first finger leftmost. The middle contact is then the inner contact of a run, and the
outer net stays near the device. Where that model is INFEASIBLE, the same width is solved
again with the fingers free, and both models share the ``placements`` (8) routing
attempts of the width. A cell with no folded device has one model. Side by side is an
order of the search and no rule, so a hand placement or a recorded one is checked against
the free model. The free model's objective is the fewest met1 straps first, as before,
and then the fewest folded devices with two consecutive fingers apart. The straps weigh
one more than the number of such pairs, so the second count never outweighs a strap. A
cell with no folded device keeps the objective it had. Solves of the side-by-side model
are named ``NAME/place/wW/aA/side`` in the record.

th22_frozen has two folded 1.22 um reset PMOS in series. Drawn well, they form a stack
that is mirrored about VPWR, with the fingers of the device at ZN apart. There is no
side-by-side placement at 11 sites, so the free model draws the cell at 11, where a
side-by-side rule would have taken 12. The folded centred sizing of the 14-device
th23w2_1 (``tests/cases/th23w2_form14_folded_centred.spice``) shows why the second term
is there. Its free placements at 16 sites split three folded devices, and none of the
eight routed before the cell limit was spent. With the term, the first placement at 16
sites routes.

.. list-table::
   :header-rows: 1

   * - cell, held contacts allowed
     - free model, fewest straps only
     - free model, then fewest devices apart
   * - th23w2_form14_folded_centred
     - the cell limit spent (127.7 units) routing at 16 sites (in the search's drawing)
     - 16 sites, 14.115 units
   * - th22_frozen
     - 11 sites, 11.047 units
     - 11 sites, 1.515 units

The first column comes from the search's drawing and from ``make bench HELD=allowed`` on
the tree of commit 367275e, and the second from one ``slategen --search`` run on one core
on the tree of commit 02b8b9b.

Interchangeable fingers keep their index order, and of a placement and its mirror image
only the one with the first finger in the left half is taken. The objective is the
fewest met1 straps. An estimated wire length used to come second, but it made the
optimum of th23_1 far harder to prove, and the router shortens every net itself.

The search starts at the cell's lower bound, the least width that the rows allow (the
fingers of the fuller row, two positions for each extra diffusion trail and two for the
ends, ``doc/template.rst``). Each row needs as many diffusion segments as its nets and
fingers need trails (half the odd-degree nets of each connected part, or one), and
segments are two positions apart. ``slategen`` prints the bound with its result and
records it. The search then widens one site at a time, at most ``extra_sites`` (6) sites
past the bound. Three reset PMOS of 2 um in series fold into six fingers, and th23w2_1 with such
a stack draws at 18 sites, 3 past its bound (at 20 before folded devices were placed side
by side first). When a placement does not route, its net sequence and its mirror image
are cut from the model and the next placement at that width is tried, up to eight. A cut names a parallel group instead of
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
against the spots of the net being rerouted. An input's spots lie on its pad bars, at
the gate columns, which are also the met2 tracks of the block. An output's fixed li1 is
its contact strips on the site edges, so its spots lie midway between two met2 tracks,
and the block router steps 0.24 um on met1 to reach one.

The rule is stricter than the block router needs, because the router can also land off
the track or leave a pin on met1. Pin A of the 14-site th22_1 had no clean crossing
(read from its LEF), and that cell routed in the block all the same. The rule costs
th33_1 the eleventh site: with held contacts allowed, none of its placements at 11
sites routes with a spot for every port, and both settings draw it in 12. With the
rule, th22_frozen keeps its 11 sites, and the block routes with no violation with
th22_1 in 10 (``doc/block.rst``).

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
     - the lower bound and up to 6 more sites
   * - placements per width
     - 8
   * - routing per placement
     - the region scope, and the cell scope if the region is INFEASIBLE. Each scope is one
       decision and at most 3 passes of one solve per net

With CP-SAT's default probing, ``make bench`` at commit 8504851 took 18.0 s for
th23w2_1 and 43.1 s for th23_1 on one core, and level 0 brought them to the figures
below.

The product of the limits and attempts is 7 widths of 8 placements, each one placement
solve of 20 units and two scopes of (1 + 3 N) routing solves of 60 units for N routed
nets. That is far too much for a cell with a dozen nets, so the cell limit stops a cell
as soon as its solves have spent 120 units, which bounds its work at 180 units (the last
solve may take its whole limit). The measured work below is what the cells take.

Recorded placements
-------------------

A cell whose placement search takes more than a minute on one core keeps the placement
that its search found, in a generated file beside its schematic (``cells/NAME.place`` or
``study/NAME.place``). Every drawing of that cell (``make lib``, ``make study``, the tests
and a fault's build) checks the placement with the placement model and routes it afresh,
so a CI run pays for the routing but not for the search.

The file's first line gives the command that wrote it (``slategen --record
cells/NAME.spice``). Digests of exactly what placement reads come next, then the placement
in the format of a hand placement, and then every solve of the search as a JSON record a
line. Wall times are left out of those records, so a rerun of the same search writes the
same bytes.

.. list-table::
   :header-rows: 1

   * - input
     - digest (SHA-256) of
   * - schematic
     - the ports and devices as the reader gives them, so comments and spacing do not
       count
   * - geometry
     - ``[grid]``, ``[row]``, ``[rail]``, ``[gate]``, ``[pad]``, ``[diff]``, ``[well]``,
       ``[implant]`` and ``[npc]`` of the template
   * - rules, place, solver
     - ``[rules]``, ``[place]`` and ``[solver]`` of the template
   * - held_contacts
     - the cell's own entry of ``[held_contacts]``
   * - sources
     - ``place.rs`` and ``fold.rs`` as compiled into ``slategen``
   * - script
     - ``solver/solve.py``
   * - ortools
     - the version that CP-SAT names in its answers (9.15.6755), not a digest

A build whose inputs differ from the file fails and names the input, for example
"th23w2_1: the template's [rules] changed since cells/th23w2_1.place was recorded; rerun
its search (make placements-update)". A digest that is missing, garbled, doubled or of an
unknown input fails the build too, and so does a file that has lost its first line. The
rest of the template (``[route]``, ``[sizing]``, the characteriser's and the benches'
sections, other cells' held-contact entries) is not digested, because placement never
reads it. A change there keeps the placement and only routes it again.

The build copies the search's solve records into ``build/gen/NAME.json`` (under
``recorded``), so the work-limit and near-limit tests in ``tests/test_cases.py`` still
read the proof that a narrower width holds no placement. ``make placements`` reruns the
search of every recorded cell on one core and fails where it finds another placement, and
``make placements-update`` writes the files afresh after a digested input has changed. A
fault patch that edits the schematic of a recorded cell carries its placement file as
well, written by ``slategen --record`` on the patched schematic
(``tests/faults/th23w2_swap.patch``).

Two cells search for more than a minute on one core, so they are the recorded ones:
th23w2_1 (79.6 s in the ``make placements-update`` run on core 6 on the tree of commit
60ecdd7) and the centred study cell of th33_1 (121.4 s in the run that recorded it, on
core 3 on the tree of commit 4f52f70, while other runs shared the machine). Its search proves that 15 to 17 sites hold no placement, in either
model, before it places at 18, where its third side-by-side placement routes. The study's
centred th23w2_1, whose folded 14-device sizing draws in 16 sites, searched in 27.7 s in
the same run and 42.7 s in the ``make bench`` run below, and it is drawn afresh. It took
65.8 s once, in a trial run while eight other processes shared the machine. The next
slowest build is the generator case th23_1 (40.7 s).

Measured
--------

The cells of commit 16eeedd went through ``make bench BENCH_CORE=7`` on the tree of
commit c887fb4, with each source folder's cells drawn into a folder of their own (th33_1
is a library cell and a generator case under one name). The other rows of that run
repeat the sites and work of the table below, and only the times moved.

.. list-table::
   :header-rows: 1

   * - cell
     - sites (bound)
     - solves
     - work
     - largest (%)
     - time (s)
   * - inv_2
     - 4 (4)
     - 6
     - 0.349
     - 0.3
     - 3.5
   * - buf_2
     - 5 (5)
     - 6
     - 0.026
     - 0.0
     - 1.7
   * - th33_1, library cell
     - 12 (10)
     - 25
     - 4.163
     - 6.2
     - 17.1
   * - study_inv_2_centred
     - 4 (4)
     - 6
     - 0.349
     - 0.3
     - 2.0
   * - study_buf_2_centred
     - 5 (5)
     - 6
     - 0.025
     - 0.0
     - 0.8
   * - study_th33_1_centred
     - 17 (14)
     - 46
     - 35.790
     - 21.4
     - 104.9

study_th33_1_centred folds the A and B devices of its reset stack. Its search finds no
placement at 14 and 15 sites, and at 16 sites six side-by-side placements that do not
route before the model holds no more. The first placement at 17 routes. Drawn from its
recorded placement it takes 22 solves and 1.756 units.

``make bench`` draws every library cell, generator case and study cell afresh, each in
its own ``slategen`` run on one core, so each pays one Python start. It passes
``--search``, so a cell with a recorded placement is searched as well. The table gives two
runs on core 7, before and after the placement of folded devices: on the tree of commit
5afb029, and on the tree of commit 60ecdd7. Other runs shared the machine both times, so the times are a
rough guide and the work is exact. ``work`` is the sum of CP-SAT's deterministic time
and ``largest`` is the solve that came nearest its own limit, as a share of that limit.
The folded cases did not exist before, and three of them are not drawn within their
limits (``signoff/pending``, the bound computed from their fold netlists by the same
rule).

.. list-table::
   :header-rows: 1

   * - cell
     - bound
     - sites, before
     - work, before
     - largest (%), before
     - sites, after
     - work, after
     - largest (%), after
     - time after (s)
   * - inv_1
     - 3
     - 3
     - 0.002
     - 0.0
     - 3
     - 0.002
     - 0.0
     - 0.9
   * - tap_1
     - -
     - 1
     - 0.000
     - -
     - 1
     - 0.000
     - -
     - 0.0
   * - conb_1
     - 4
     - 4
     - 0.104
     - 0.1
     - 4
     - 0.104
     - 0.1
     - 1.5
   * - th12_1
     - 8
     - 8
     - 1.378
     - 0.9
     - 8
     - 0.758
     - 0.8
     - 5.0
   * - th22_1
     - 10
     - 10
     - 4.302
     - 2.0
     - 10
     - 4.302
     - 2.0
     - 18.5
   * - th23w2_1
     - 15
     - 20
     - 35.130
     - 78.3
     - 18
     - 32.164
     - 33.1
     - 156.0
   * - fill_1
     - -
     - 1
     - 0.000
     - -
     - 1
     - 0.000
     - -
     - 0.0
   * - fill_2
     - -
     - 2
     - 0.000
     - -
     - 2
     - 0.000
     - -
     - 0.0
   * - th23_1
     - 14
     - 17
     - 19.799
     - 46.2
     - 17
     - 19.799
     - 46.2
     - 40.8
   * - th33_1
     - 10
     - 12
     - 1.878
     - 2.4
     - 12
     - 1.878
     - 2.4
     - 8.7
   * - th22_frozen
     - 10
     - 11
     - 10.956
     - 2.1
     - 11
     - 1.515
     - 2.0
     - 6.8
   * - th23w2_folded_ratio
     - 16
     -
     -
     -
     - not drawn
     -
     -
     -
   * - th23w2_folded_centred
     - 15
     -
     -
     -
     - not drawn
     -
     -
     -
   * - th23w2_form14_folded_ratio
     - 15
     -
     -
     -
     - not drawn
     -
     -
     -
   * - th23w2_form14_folded_centred
     - 15
     -
     -
     -
     - 16
     - 14.115
     - 29.6
     - 46.8
   * - study_inv_1_centred
     - 3
     - 3
     - 0.002
     - 0.0
     - 3
     - 0.002
     - 0.0
     - 1.0
   * - study_th12_1_centred
     - 8
     - 8
     - 1.378
     - 0.9
     - 8
     - 0.758
     - 0.8
     - 3.7
   * - study_th22_1_centred
     - 10
     - 10
     - 1.915
     - 2.0
     - 10
     - 1.915
     - 2.0
     - 6.1
   * - study_th23w2_1_centred (one finger before, folded after)
     - 15
     - 13
     - 2.538
     - 2.6
     - 16
     - 14.115
     - 29.6
     - 42.7

tap_1, fill_1 and fill_2 are drawn from the template with no solve. No library cell is
wider than before. th23w2_1 is two sites narrower, and th22_frozen keeps its 11 sites for
a seventh of the work. th12_1 keeps its 8 sites with its folded B PMOS now side by side,
which moved its layout (its figures in ``doc/sizing.rst`` are of the new one). The
study's centred th23w2_1 changed sizing (``doc/sizing.rst``). th23w2_1's largest solve is
its proof that 17 sites hold no free placement, 6.6 of its 20 units. A build whose
largest solve passes ``near_limit`` (80 %) of its limit gets a row in ``signoff/pending``,
because one more site of widening could then leave a solve undecided, and
``tests/test_cases.py`` checks that the rows and the records agree. No build passes it
now.
