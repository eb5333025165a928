Hold margin of the hysteresis cells
===================================

A hysteresis cell must keep its output while its inputs are partly nulled: held at DATA
while inputs return to NULL short of the reset, and held at NULL while inputs arrive short
of the set. In our static form the hold devices drive ZN in every such state, so the output
should move only by what an input edge couples into it. The hold bench,
``benches/hold.py``, measures that excursion for th22_1 and th23w2_1 as they ship. Each
cell has a command bench of its own in ``signoff/slate.toml`` (``hold_th22`` and
``hold_th23w2``), which runs one ngspice deck on the netlists that ``signoff`` extracts, so
the lost-hold fault reruns th22_1's deck alone. th23_1 and th33_1 get theirs
(``hold_th23`` and ``hold_th33``) when they are drawn.

Runs
----

A run starts with every input at the level that set the output (all at 1 for a run held at
1, all at 0 for one held at 0) and then moves inputs away from it, one at a time or two
together, in every order that leaves the output held. Every run is listed, so each state on
the way is also the end of a run of its own.

.. list-table::
   :header-rows: 1

   * - cell
     - held at 1 (inputs back to 0)
     - held at 0 (inputs to 1)
   * - th22_1
     - A; B
     - A; B
   * - th23w2_1
     - A; B; C; each of the six orders of two (A then B, and so on); A and B, A and C,
       B and C together
     - B; C (A alone, or B and C together, would set it)

Each input of each run is driven by its own inv_1, whose input is a 50 ps ramp, so every
edge is a gate's edge. The cell settles for 2 ns at its starting state, then each move
comes 2 ns after the one before, and the deck runs 4 ns past the last move of its longest
run, so every end state is held for at least 4 ns. The transient, with steps of at most
5 ps, gives the lowest output of a run held at 1, or the highest of one held at 0, from the
first move to the end.

A short transient cannot fail a cell that has lost a hold device. The node ZN then floats,
and its charge keeps the output in place for microseconds. So after the transient the deck
solves an operating point with every input at the end state of its run, starting from the
held levels (``.nodeset`` of Z and ZN). Where the cell drives ZN, the operating point stays
at the held state. Where nothing drives it, the node settles where leakage puts it, which is
where a long enough hold would end. The nodesets hold only while ngspice's first Newton
solve converges, because gmin or source stepping starts afresh, so the bench refuses a log
in which the solver stepped or ignored a nodeset on a missing node. The figure of a run is
the worse of the transient and the operating point, and the figure of a cell is the worst
run, as a share of VDD.

The locked rows ask for 30 mismatch samples, so ``signoff`` runs the bench 30 times at tt
with fixed seeds and judges every sample. It does not run these rows at ss. The ss figures
below come from ``signoff sim signoff/slate.toml hold_th22 --corner ss`` and the same for
``hold_th23w2``.

The operating point against a long hold
---------------------------------------

``tests/test_hold.py`` compares the operating point with a transient of 100 us at ss, the
corner with the most leakage, for run A of th22_1 held at 1, on the schematic as it is and
on the schematic without XNHZ. Without XNHZ the output falls through half of VDD 4.3 us
into the hold, so 100 us is long enough for leakage to decide, and the few nanoseconds of
the bench's transient are far too short. The test asks that this crossing lie inside the
first quarter of the hold and more than a hundred times the bench's 2 ns hold.

.. list-table::
   :header-rows: 1

   * - th22_1, run A held at 1, ss
     - operating point
     - after 100 us
   * - schematic
     - 1.0000
     - 1.0016
   * - schematic without XNHZ
     - 0.0000
     - 0.0009

The bound is 0.02 of VDD, and the test also asks that the held cell's operating point lies
above half of VDD and the faulty one's below, so a swapped sense fails.

Results
-------

The figures are shares of VDD. The sample columns give the worst of 30 samples, and the
nominal columns the runs without mismatch. All come from ``signoff sim signoff/slate.toml
hold`` on the tree of commit 3dd13ee (``--corner tt`` or ``--corner ss``, and
``--samples 0`` for the nominal ones). A run of the bench's deck with steps of 1 ps in
place of 5 ps moved th22_1's figures at tt by under 0.5 % (0.00841 against 0.00844 held
at 0).

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt, 30 samples
     - tt, nominal
     - ss, nominal
     - ss, 30 samples
   * - th22_1 held at 1, lowest
     - at least 0.95
     - 0.991
     - 0.992
     - 0.993
     - 0.991
   * - th22_1 held at 0, highest
     - at most 0.05
     - 0.0093
     - 0.0084
     - 0.0105
     - 0.0117
   * - th23w2_1 held at 1, lowest
     - at least 0.95
     - 0.987
     - 0.989
     - 0.991
     - 0.989
   * - th23w2_1 held at 0, highest
     - at most 0.05
     - 0.0073
     - 0.0064
     - 0.0080
     - 0.0095

th23w2_1 was redrawn in 18 sites at commit 60ecdd7 (``doc/generator.rst``), and the
th23w2_1 rows above are of its 20-site layout. In ``signoff run signoff/slate.toml`` on
the tree of commit 60ecdd7, ``hold_th23w2`` gives 0.983 held at 1 (sample 19) and 0.0095
held at 0 (sample 30), the worst of 30 samples at tt, against 0.987 and 0.0073 before.
The ss and nominal columns were not run again.

In every run the operating point keeps the held level (1.0000 of VDD, or below 1e-5 at 0),
so each figure is a transient excursion, the charge that an input edge couples into Z
through the cell. The worst runs at tt without mismatch are A returning to 0 (th22_1 held
at 1) and A arriving (held at 0), and for th23w2_1 A and C returning together (held at 1)
and C arriving (held at 0). Moving two inputs together is the worst case of th23w2_1 held
at 1.

Planted case
------------

``tests/faults/hold_th22.patch`` removes XNHZ, the Z-gated NMOS of th22_1's hold-1 branch,
from ``cells/th22_1.spice``. Its build is ``make gds-th22_1``, so the layout and LVS follow
the schematic, and it must fail ``spec:hold_th22_high``. With Z at 1 and A back at 0, ZN is
left with more off PMOS than off NMOS on it, so leakage lifts it and the output falls.

``signoff run --only faults`` catches it: ``hold_th22_high`` reads 1.7e-7 of VDD at tt,
and all 30 samples lie outside the row.
