Hold margin of the hysteresis cells
===================================

A hysteresis cell must keep its output while its inputs are partly nulled: held at DATA
while inputs return to NULL short of the reset, and held at NULL while inputs arrive short
of the set. In our static form the hold devices drive ZN in every such state, so the output
should move only by what an input edge couples into it. The hold bench,
``benches/hold.py``, measures that excursion for th22_1, th23w2_1 and th33_1 as they
ship. Each cell has a command bench of its own in ``signoff/slate.toml`` (``hold_th22``,
``hold_th23w2`` and ``hold_th33``), which runs one ngspice deck on the netlists that
``signoff`` extracts, so the lost-hold fault reruns th22_1's deck alone. th23_1 gets
``hold_th23`` when it is drawn.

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
   * - th33_1
     - A; B; C; each of the six orders of two; A and B, A and C, B and C together
     - the same (all three at 1 would set it)

A run that is the start of a longer one has no instance of its own in the deck. Each
longest run (one that is the start of no other) is one instance, and on its way it passes
through the end states of its shorter runs. For th23w2_1 held at 1, the instance of
"A, then B" also stands for run A, and the instance of "A, then C" passes through A as
well, so its twelve runs take nine instances.

.. list-table::
   :header-rows: 1

   * - cell
     - runs (held at 1, at 0)
     - instances
     - stop
   * - th22_1
     - 2, 2
     - 4
     - 6 ns
   * - th23w2_1
     - 12, 2
     - 11
     - 12 ns
   * - th33_1
     - 12, 12
     - 18
     - 12 ns

Each input of each instance is driven by its own inv_1, whose input is a 50 ps ramp, so
every edge is a gate's edge. The cell settles for 2 ns at its starting state before the
first move. Every state is then held exactly as long as when each run had an instance of
its own. Those moved every 2 ns and all ran to 2 ns past the last move of the longest run,
so a run of n moves held its end state for (m + 2 - n) times 2 ns, where m is the number
of moves of the cell's longest run. In th23w2_1 and th33_1 a state after one move is held
for 6 ns and one after two moves for 4 ns, and in th22_1 every state is held for 4 ns.
th23w2_1's instance of "A, then B" returns A at 2 ns and B at 8 ns, and stops at 12 ns.

Each state is judged by its own window, from its move to the next move of its instance or
to the end of its hold. The transient, with steps of at most 5 ps, gives the lowest output
in the window of a state held at 1, or the highest in that of a state held at 0.

A short transient cannot fail a cell that has lost a hold device. The node ZN then floats,
and its charge keeps the output in place for microseconds. So after the transient the deck
solves an operating point for every state, with the inputs at that state's levels,
starting from the held levels (``.nodeset`` of Z and ZN). Where the cell drives ZN, the
operating point stays at the held state. Where nothing drives it, the node settles where
leakage puts it, which is where a long enough hold would end. ngspice applies the nodesets
again at every ``op``, so one ``op`` serves the first state of every instance. The deck
then sets the dc values of the input sources to the second state of every instance that
has one (``alter``) and solves again. The nodesets hold only while ngspice's first Newton
solve converges, because gmin or source stepping starts afresh, so the bench refuses a log
in which the solver stepped or ignored a nodeset on a missing node. The figure of a state
is the worse of its window and its operating point, and the figure of a cell is the worst
state of either held level, as a share of VDD. A state that two instances pass through is
judged in both. The figures keep their names (``th22_held_high`` and so on).

Before it writes a deck, the bench lists the runs of each held level again and checks that
the instances pass through the end state of every run and through no other state. A run
that no instance reaches, a move of an input that the cell does not have, or a state that
would set or reset the output stops the bench with an error that names the state.
``tests/test_hold.py`` checks th22_1, th23w2_1 and th33_1 at both levels, drops each
longest run in turn, and gives the check plans that are not runs of moves.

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
``--samples 0`` for the nominal ones), when the bench still had one instance per run. A
run of the bench's deck with steps of 1 ps in place of 5 ps moved th22_1's figures at tt by
under 0.5 % (0.00841 against 0.00844 held at 0). The figures of the merged instances are
in the last section.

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

th33_1 has its rows from the merged bench only. In ``signoff run signoff/slate.toml`` on
the tree of commit cc0bc14, ``hold_th33`` gives 0.964 held at 1 (sample 28) and 0.022
held at 0 (sample 10), the worst of 30 samples at tt, and in both samples the worst state
is A and C moving together. The same run gives th22_1 and th23w2_1 the merged figures of
the last section. th33_1's ss and nominal figures were not run.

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
and all 30 samples lie outside the row. That run was of the bench with one instance per
run. It was not repeated with the merged instances, whose deck for th22_1 differs only in
the names that it prints, and ``tests/test_hold.py`` still finds the operating point of
the cell without XNHZ below half of VDD.

Merged instances against one instance per run
---------------------------------------------

We ran the bench of commit b181488 and the bench before it (that of commit a94320d, with
one instance per run) side by side, on the netlists of th22_1 and th23w2_1 that
``signoff`` extracts from the tree of a94320d, at tt, with the nominal models and with
mismatch samples 1 to 5 (the headers that ``signoff sim signoff/slate.toml hold_th22
hold_th23w2 --corner tt --samples 5`` writes, and ``--samples 0`` for the nominal ones).
Both were run again with ``step_ns`` and ``max_step_ns`` halved (0.5 ps and 2.5 ps), and
the step error of a state is the larger change of the old and the new figure.

An old run's window ran from its first move to the stop, so it covered the states on its
way as well. The figure of the merged bench that matches it is therefore the worst of the
state's operating point and of the windows of its instance up to and including its own.
For a run of one move this is the state's own window. A comparison window by window is not
possible for a run of two moves, because the old deck has no window of its second move
alone. The figures are printed to seven digits, so a difference of 0 means equal in every
printed digit.

.. list-table:: nominal models, tt
   :header-rows: 1

   * - cell
     - held at
     - state
     - one instance per run
     - merged
     - difference
     - step error
   * - th22_1
     - 1
     - A
     - 0.992174
     - 0.992174
     - 0
     - 3.1e-5
   * - th22_1
     - 1
     - B
     - 0.995148
     - 0.995148
     - 0
     - 6.7e-6
   * - th22_1
     - 0
     - A
     - 0.008438
     - 0.008438
     - 0
     - 3.6e-5
   * - th22_1
     - 0
     - B
     - 0.004632
     - 0.004632
     - 0
     - 1.1e-5
   * - th23w2_1
     - 1
     - A
     - 0.996422
     - 0.996422
     - 0
     - 1.7e-5
   * - th23w2_1
     - 1
     - A, then B
     - 0.989277
     - 0.989234
     - -4.3e-5
     - 3.3e-6
   * - th23w2_1
     - 1
     - A, then C
     - 0.996328
     - 0.996319
     - -8.9e-6
     - 9.4e-6
   * - th23w2_1
     - 1
     - B
     - 0.990884
     - 0.990884
     - 0
     - 2.1e-5
   * - th23w2_1
     - 1
     - B, then A
     - 0.990884
     - 0.990884
     - 0
     - 2.1e-5
   * - th23w2_1
     - 1
     - B, then C
     - 0.990884
     - 0.990884
     - 0
     - 2.1e-5
   * - th23w2_1
     - 1
     - C
     - 0.997316
     - 0.997316
     - 0
     - 2.1e-5
   * - th23w2_1
     - 1
     - C, then A
     - 0.995686
     - 0.995686
     - 0
     - 5.0e-6
   * - th23w2_1
     - 1
     - C, then B
     - 0.990188
     - 0.990188
     - 0
     - 3.1e-5
   * - th23w2_1
     - 1
     - A and B
     - 0.986185
     - 0.986185
     - 0
     - 2.6e-5
   * - th23w2_1
     - 1
     - A and C
     - 0.993403
     - 0.993403
     - 0
     - 2.9e-5
   * - th23w2_1
     - 1
     - B and C
     - 0.987717
     - 0.987717
     - 0
     - 1.8e-5
   * - th23w2_1
     - 0
     - B
     - 0.008511
     - 0.008511
     - 0
     - 1.5e-5
   * - th23w2_1
     - 0
     - C
     - 0.003270
     - 0.003270
     - 0
     - 1.4e-5

With the nominal models every difference but one is within its state's step error.
th23w2_1's "A, then B" reads 4.3e-5 of VDD (78 uV) lower, against a step error of 3.3e-6.
The merged deck returns B 6 ns after A, where the old deck did so after 2 ns. With A back
at 0, PR1 and PH1 reach ZN only through PMOS devices whose gate is at 0, so they sink
slowly from about 0.65 V, and B's edge then pulls Z a little lower. A deck of two
th23w2_1 instances that return B 2 ns and 6 ns after A, run beside the comparison, gives
the two figures of the table (0.989277 and 0.989234), with PR1 at 0.649 V and 0.588 V just
before B moves. The change comes from the longer hold of A and not from the step, and it
is about a thousandth of the distance to the row. "A, then C" moves by -8.9e-6, within its
step error of 9.4e-6.

With mismatch, th22_1's figures are equal in every state of the five samples, because its
deck has not changed (each of its runs is a longest one). th23w2_1's differ by up to
2.3e-3 of VDD, against step errors of at most 9.1e-5.

.. list-table:: th23w2_1, samples 1 to 5, tt
   :header-rows: 1

   * - held at
     - state
     - largest difference in size
     - largest step error
   * - 1
     - A
     - -2.6e-4
     - 1.5e-5
   * - 1
     - A, then B
     - 1.5e-3
     - 1.0e-5
   * - 1
     - A, then C
     - 4.4e-4
     - 1.7e-5
   * - 1
     - B
     - -2.9e-4
     - 3.7e-5
   * - 1
     - B, then A
     - 1.9e-3
     - 3.4e-5
   * - 1
     - B, then C
     - -2.1e-3
     - 3.7e-5
   * - 1
     - C
     - -1.9e-4
     - 2.2e-5
   * - 1
     - C, then A
     - -1.8e-3
     - 2.1e-5
   * - 1
     - C, then B
     - -2.3e-3
     - 3.7e-5
   * - 1
     - A and B
     - -1.6e-3
     - 9.1e-5
   * - 1
     - A and C
     - -7.1e-4
     - 3.3e-5
   * - 1
     - B and C
     - -1.3e-3
     - 4.4e-5
   * - 0
     - B
     - 6.2e-4
     - 3.0e-5
   * - 0
     - C
     - -1.6e-4
     - 1.5e-5

These differences are the mismatch itself. Every instance draws its own mismatch, and the
draws follow the order of the deck, so the n-th instance of either deck is the same draw
of the cell. The merged deck has other instances in those places, so most states are now
measured on another draw. Two states sit at the same place in both decks: A on the first
instance (run A before, "A, then B" now) and B on the fourth (run B before, "B, then C"
now). Compared window by window on those two instances, both read the same in all five
samples. The figure of A or B is the worse of its two visits, so it differs wherever the
other visit is worse. Within the merged deck, the two instances that pass through A, B or
C have the same inputs up to the end of that state's window and still differ by up to
1.5e-3 in these samples. With mismatch, a state's figure can thus be compared one to one
between the decks only on those two instances, and the agreement of the other states rests
on the nominal run.

A sample of th23w2_1 now draws 11 cells in place of 14 (th33_1, 18 in place of 24), so its
worst is taken over fewer draws. Over the 30 samples of the locked rows the two benches
give the figures below. The merged ones come from ``signoff sim signoff/slate.toml
hold_th22 hold_th23w2 --corner tt --samples 30`` on the tree of commit b181488, and the
old ones from the bench of a94320d on the same headers and netlists.

.. list-table:: worst of 30 samples, tt
   :header-rows: 1

   * - figure
     - one instance per run
     - merged
   * - th22_1 held at 1, lowest
     - 0.990561 (sample 18)
     - 0.990561 (sample 18)
   * - th22_1 held at 0, highest
     - 0.009256 (sample 23)
     - 0.009256 (sample 23)
   * - th23w2_1 held at 1, lowest
     - 0.982641 (sample 19)
     - 0.983746 (sample 19)
   * - th23w2_1 held at 0, highest
     - 0.009485 (sample 30)
     - 0.009443 (sample 24)

In every state of these runs the operating point keeps the held level (1.0000 of VDD, or
below 1e-6 at 0).

Cost
----

Merging saves instances but lengthens the deck, because the states of a longest run are now
held one after the other. The cost of one sample is the CPU time of one bench process
(Python and its ngspice, one thread, on one core) with the header of tt sample 1. Each
bench ran seven times per cell, old and new in turn, on the tree of commit b181488 and with
the bench of a94320d. th33_1 is its generator case (``tests/cases/th33_1.spice``, a
schematic) driven by the extracted inv_1, and the old bench was given th33_1 in its list
of cells for this run. Single runs varied by up to a factor of 2 with the other work on
the machine, so the table gives the median and the least of the seven. The equations and
Newton iterations of the transient come from the same decks run once more with ``rusage``
and do not vary.

.. list-table:: cost of one sample at tt
   :header-rows: 1

   * - cell
     - deck
     - instances
     - stop
     - ``op`` runs
     - equations
     - Newton iterations
     - CPU seconds, median (least)
   * - th22_1
     - one instance per run
     - 4
     - 6 ns
     - 1
     - 371
     - 2743
     - 1.11 (1.09)
   * - th22_1
     - merged
     - 4
     - 6 ns
     - 1
     - 371
     - 2743
     - 1.13 (1.10)
   * - th23w2_1
     - one instance per run
     - 14
     - 8 ns
     - 1
     - 1991
     - 4121
     - 8.89 (8.11)
   * - th23w2_1
     - merged
     - 11
     - 12 ns
     - 2
     - 1565
     - 5618
     - 8.77 (8.13)
   * - th33_1
     - one instance per run
     - 24
     - 8 ns
     - 1
     - 3051
     - 4487
     - 15.62 (13.43)
   * - th33_1
     - merged
     - 18
     - 12 ns
     - 2
     - 2289
     - 6761
     - 15.22 (13.16)

The merged deck costs the same as before within this spread, for th33_1 as for th23w2_1.
It solves fewer equations at each step but takes half again as many time points (2422
against 1622) and more Newton iterations, and the two about cancel. So the merged
instances do not make the hold bench cheaper at these hold times.
