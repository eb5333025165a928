Sizing study
============

::

                 side inputs held by sources
                          |||
   ramp ---[inv_1]--- A --[ cell ]--- Z ---+---[inv_1]
   (or edge)   driver                      +---[inv_1]    four inv_1 inputs
                                           +---[inv_1]    as the load
                                           +---[inv_1]

Every logic cell is sized two ways, as Capstone: The CMOS inverter does for its inverter
in Parts 4 and 5. The drive-ratio sizing makes the mean t_pLH equal the mean t_pHL, and
the threshold-centred sizing puts the worst switching threshold nearest VDD/2. Both are
drawn by the generator and measured after extraction at the typical corner. One of them
is the library cell, and the other is a study cell (``study/study_CELL_VERSION.spice``)
that never leaves the study. Each version is the narrowest cell that meets its own row:
every device may move, NMOS and output stage included, and a device is folded only when
no single-finger sizing meets the row.

Measurements
------------

``benches/sizing.py`` is the ``sizing`` bench of ``signoff/slate.toml``. For each cell it
runs one ngspice process for the thresholds and one for the delays, each with both
versions, so a measure that fails voids that cell's figures and no other. The numbers
below are in ``tech/slate.toml`` ([sizing]).

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
   * - side state
     - a setting of the other inputs under which the ramped input decides the output.
       Every input, side state and direction that flips the output is taken, from a
       state that an all-0 or all-1 preset leaves (th23w2_1 has eight)
   * - threshold
     - input level when Z crosses VDD/2 while that input ramps over 400 ns, the others
       held. A DC sweep cannot pick the branch of a hysteresis gate. Rising and falling
       ramps give the two branches
   * - V_IL, V_IH
     - lowest and highest input level on the ramp where the magnitude of the gain is 1.
       NM_L = V_IL - V_OL and NM_H = V_OH - V_IH on the same branch
   * - delay
     - 50 % of the cell's input to 50 % of Z, the input driven by an inv_1 from a 50 ps
       edge, the output loaded by four inv_1 inputs
   * - energy
     - charge drawn from the cell's own supply from 1 ns before the edge to 2 ns after it,
       times VDD, averaged over every transition
   * - delay mismatch
     - abs(mean t_pLH - mean t_pHL) over the mean of the two, in %
   * - threshold error
     - worst abs(threshold - VDD/2) over inputs, side states and both directions

A 100 ns ramp read the extracted th12_1, which has no hysteresis, up to 18 mV apart on
rising and falling ramps. At 400 ns the two are 5 to 7 mV apart, and the inverter's
threshold from the ramp agrees with a DC sweep within 2 mV (``tests/test_sizing.py``).

Fingers
-------

The study simulates the fingers that the generator draws. ``slategen --fold`` writes the
netlist of its fold stage, with every finger as a device of its own (``doc/generator.rst``),
and the sizing bench on schematics (``benches/sizing.py --schematic``), the search and its
drawn refinements all simulate that netlist. The schematics in ``cells/`` and ``study/``
keep one line per device, so the generator still knows which fingers form one device.

A folded device is not the device of the full width, because the kit's models depend on
the finger width (Lab 04: Testing the W/L rule, Part 5). th12_1's 1.615 um B PMOS is drawn
as 0.810 + 0.805 um, and th23w2_1's 2.01 um reset PMOS as two fingers each. The table gives
their thresholds at tt on a 400 ns ramp, from the sizing bench's threshold runs on the tree
of commit 4ad91d8: on the schematic with one device a line, on the fold stage's netlist, and on
the netlist of ``signoff sim signoff/slate.toml sizing --corner tt``.

.. list-table::
   :header-rows: 1

   * - transition
     - one device (mV)
     - fingers (mV)
     - extracted (mV)
   * - th12_1, B rising with A = 0
     - 907.5
     - 916.0
     - 918.2
   * - th12_1, B falling with A = 0
     - 902.7
     - 911.3
     - 908.9
   * - th23w2_1, A rising with B = C = 0
     - 932.8
     - 938.4
     - 941.0
   * - th23w2_1, A falling with B = C = 0
     - 859.0
     - 864.3
     - 861.5

The fingers raise th12_1's B thresholds by 8.5 mV. With one device a line, that move
turned up only after extraction and read as a shift of the layout. What is left is not
static: every rising threshold reads higher after extraction and every falling one
lower, because the output lags the ramp more with the wiring and junction capacitance of
the layout. The table gives the largest shift of any threshold of each drawn sizing,
extracted against its fold stage's netlist.

.. list-table::
   :header-rows: 1

   * - cell and version
     - largest threshold shift (mV)
   * - inv_1, both versions
     - 0.2
   * - th12_1, both versions (one sizing)
     - 2.3
   * - th22_1, drive ratio
     - 4.7
   * - th22_1, centred
     - 3.8
   * - th23w2_1, drive ratio (16 devices)
     - 6.2 in 20 sites, 5.7 in 18 sites
   * - th23w2_1, centred (14 devices)
     - 4.7 on one finger in 13 sites, 5.2 folded in 16 sites
   * - inv_2, drive ratio and centred
     - 0.2 and 0.3
   * - buf_2, both versions
     - 1.3
   * - th33_1, drive ratio
     - 7.6
   * - th33_1, centred
     - 5.2

The figures of th23w2_1's layouts of this page come from the runs on the tree of commit
60ecdd7, those of inv_2, buf_2 and th33_1 from the runs on the tree of commit cc0bc14
(``Figures`` below), and the others from the runs on the tree of commit 4ad91d8.

So th22_1, th23w2_1 and th33_1 miss the aim of 3 mV between a drawn sizing and its
simulated netlist, and ``signoff/pending`` keeps it with these figures. Two runs outside the bench
show where the rest comes from, for th12_1 and both th23w2_1 cells of commit dc3bf6b.
With the extracted capacitors removed and the devices' junction areas kept, a fifth to a
half of the shift is left (th23w2_1's C rising moves by 2.7 mV where the full netlist
moves it by 6.2 mV, th12_1's B rising by 0.4 mV against 2.2 mV). With a ramp of 1600 ns in place of 400 ns, the shift falls to less than
half (2.4 mV for the same transition, 0.7 mV for th12_1's B rising). The shift is a lag
of the slow ramp, not a static error. We keep the 400 ns ramp, because the threshold
runs of the sizing bench would take four times as long, and the guard band below takes
the shift instead.

Search
------

``benches/search.py`` finds the widths of both versions of every unit of
``study/search.toml``. A unit is a cell, or another form of one (th23w2_1's 14-device
form in ``study/forms/``). Every device is a variable, the NMOS and the output stage
included, and the search keeps to widths that the generator can draw. It reads the
finger limits from ``tech/slate.toml`` as the fold stage does.

.. list-table::
   :header-rows: 1

   * - device
     - one finger (um)
     - two fingers (um)
   * - NMOS
     - 0.42 to 0.65
     - 0.84 to 1.30
   * - PMOS
     - 0.42 to 1.105
     - 1.11 to 2.21

NMOS between 0.655 and 0.835 um fits neither one finger nor two of 0.42 um, so the
search moves such a width to the nearer end. No device goes past two fingers. The
devices that drive the output keep at least the widths of inv_1 (0.42 and 1.07 um) times
the cell's drive, the number that ends its name, so that every cell settles at the
largest load of its Liberty tables, which scale with the drive too. For inv_2 and buf_2's
output stage that floor is 0.84 and 2.14 um, which takes two fingers, so those devices
start and stay on two fingers, and the rest of the cell still starts on one. Without the
floor, the narrowest inv_2 that meets inv_2's rows would be inv_1 again. An
earlier search without that floor balanced th23w2_1's delays with a 0.575 um output
PMOS, and the characteriser refused it at the slow corner (Z 34 mV short of its rail at
120 fF).

The search on the fold stage's netlist takes one device at a time and runs its present width and
four more spread over its span, each candidate in an ngspice run of its own, and keeps
the best. Two rounds go over every device, the second over a narrower span around the
first round's choice. The centred version ranks candidates by threshold error. The
drive-ratio version ranks them by delay mismatch until one is inside the aim, and then
by t_pLH + t_pHL, so that the faster of two balanced sizings wins. Inside the aim a
device on one finger always beats a folded one.

The fold stage's netlist is not the layout, so the search aims inside a guard band and
then draws the result:

1. The aim is the row's limit less a guard band. At first the guard is the shift from
   the fold stage's netlist to the extracted cell, measured on the drawn cells of commit
   dc3bf6b: of the delay mismatch for a drive-ratio version, and of the largest single
   threshold shift for a centred one (``study/search.toml``). The centred study cells of
   th12_1 and th23w2_1 were other sizings then, with shifts of 1.9 and 8.7 mV. The
   14-device form takes th23w2_1's guards. inv_2 and buf_2 take inv_1's guards and
   th33_1 takes th22_1's, because none of them had been drawn before its search.
2. Every search starts from the same point, whatever the schematic holds: NMOS at
   0.42 um and PMOS at 1.105 um, the output stage no narrower than inv_1. Every device
   stays on one finger. The best sizing is drawn by ``slategen`` with the cell's
   held-contact setting, or with the other setting where that draws nothing, then
   extracted by ``benches/extract.tcl`` and measured, thresholds and delays.
3. If it meets the row, that is the version. If not, the drawn cell gives a shift for
   every transition (a threshold offset and a delay factor), which is applied to the
   simulated figures of the next search. After a second miss, the error of that
   corrected prediction becomes the guard.
4. Devices may fold only after a drawn single-finger sizing has missed and no corrected
   single-finger sizing meets the row.
5. At most three sizings are drawn. Where none meets the row, the one with the least
   error is kept and its row stays in ``signoff/pending`` with the figure.

Each search is bounded by count: three drawings, two stages, two rounds and five
candidates per device. Every measurement is kept with the netlists and bench settings
it ran on, so a search run again on the same folder repeats only the drawings. Until
commit 367275e the record was written with the wrong key (a loop variable had replaced
it) and was never read back, so the restarts of earlier searches ran every simulation
again. ``tests/test_sizing.py`` now writes a record and reads it back.

The search was run twice for th23w2_1, on one folder, with 7 ngspice processes:

.. list-table::
   :header-rows: 1

   * - run
     - units
     - drawings made with
   * - ``benches/search.py --jobs 7 th23w2_1 th23w2_1_form14``, started on the tree of
       commit 5afb029 with the read-back fix, about 1 h 50 min
     - th23w2_1 and th23w2_1_form14
     - slategen of commit 367275e for the single-finger drawings and the 14-device
       centred folded one, and of commit 02b8b9b for the other folded ones (the
       binary was replaced between them)
   * - ``benches/search.py --jobs 3 th23w2_1_form14``, on the tree of commit 02b8b9b,
       reading back every simulation of the first run
     - th23w2_1_form14
     - slategen of commit 02b8b9b

inv_2, buf_2 and th33_1 were searched in one run, ``benches/search.py --jobs 5 inv_2
buf_2 th33_1``, on the tree of commit a94320d with the drive floor of commit 16eeedd
added, in 41 minutes. Every drawing used slategen of commit a94320d. inv_2, buf_2 and
th33_1's drive-ratio version met their rows with the first drawing. th33_1's centred
version missed on one finger (25.3 mV in 12 sites), and the corrected search folded the
A and B devices of the reset stack, which met the row at 13.3 mV in 17 sites.

The records of ``study/widths.toml`` and of ``Figures`` below are the first run's for
th23w2_1, the second run's for th23w2_1_form14 and the third run's for inv_2, buf_2 and
th33_1. Their "most fingers" column is the search's stage, so inv_2 and buf_2 read 1
there, although their output devices are on two fingers by the floor. The first two gave the sizings of the search of
commit 4ad91d8, since the search is deterministic up to its drawings. The entries of
inv_1, th12_1 and th22_1 are those of the searches of commits 34b7128 and 4ad91d8. CI
runs the sizing bench on the chosen versions, not the search.

The two forms of th23w2_1
-------------------------

th23w2_1 has a 16-device form, in which the reset stack and the hold-0 branch each have
their own A device, and a 14-device form (``study/forms/``), in which one A device at
VPWR serves both. Both forms went through the same search, on their fold stage's
netlists (runs above), with the placement change of commits 367275e and 02b8b9b (folded
devices side by side first, then the fewest devices apart, ``doc/generator.rst``). The
folded column gives the sizing that the search predicted inside or near its aim, and
what the generator made of it. Each
folded sizing is kept as a generator case in ``tests/cases/``.

.. list-table::
   :header-rows: 1

   * - form and version
     - drawn on one finger
     - folded
   * - 16-device, drive ratio
     - 15 sites, 22.6 %
     - four devices on two fingers, 1.8 % predicted. Not drawn: with held contacts
       refused, placement at 18 sites ends FEASIBLE at its work limit, and with them
       allowed the cell limit is spent routing at 17 sites
       (``th23w2_folded_ratio``)
   * - 16-device, centred
     - 14 sites, 79.9 mV
     - five devices on two fingers, 40.5 mV predicted. Not drawn: undecided at 19 sites
       refused, FEASIBLE at 17 sites allowed (``th23w2_folded_centred``)
   * - 14-device, drive ratio
     - 13 sites, 27.9 %
     - six devices on two fingers, 2.2 % predicted. Not drawn: the cell limit spent at
       16 sites allowed, undecided at 18 sites refused (``th23w2_form14_folded_ratio``)
   * - 14-device, centred
     - 11 sites with held contacts allowed, 33.6 mV (13 sites and 33.7 mV refused)
     - six devices on two fingers, 14.5 mV predicted. Drawn in 16 sites with held
       contacts allowed, and 14.3 mV after extraction (``th23w2_form14_folded_centred``)

On one finger, inv_1's output stage makes Z rise fast, while ZN rises slowly through
three or four PMOS in series, so t_pHL stays 20 to 30 % longer than t_pLH, and the
search folds four to six devices to close the gap. Of the four folded sizings, the
generator draws the centred one of the 14-device form, in 16 sites against a bound of
15. The search predicted 14.5 mV for that drawing, the fold netlist gives 10.7 mV and the
extracted cell 14.3 mV, in the second search run and in the sign-off run alike. The
other three are listed misses of the generator in ``signoff/pending``.

th23w2_1 therefore keeps the 16-device form at its widths of commit 12cc67e, now drawn in
18 sites instead of 20, which meets the drive-ratio row (2.0 % after extraction, against
3.7 % in 20 sites). The study's centred version is the folded 14-device sizing in 16
sites, which meets the centred row (14.3 mV) and replaces the single-finger study cell of
commit 4ad91d8 (33.7 mV in 13 sites). Note that the two versions have different devices, and that ``XPRB`` and
``XPRC`` name the reset stack in the 16-device form and the reset pair in the 14-device
one.

Choice
------

The library ships the version with fewer sites, and at equal sites the one with the
smaller t_pLH + t_pHL.

.. list-table::
   :header-rows: 1

   * - cell
     - ships
     - reason
   * - inv_1
     - drive ratio, 0.42 and 1.07 um
     - both versions draw in 3 sites, the bound. The search's drive-ratio pick
       (0.445 and 1.105 um, 1.0 %) is 1.5 % faster than the centred one. inv_1 drives,
       loads and sets the output floor of every search, so it keeps its present widths,
       which meet the row at 0.9 % in 3 sites. Only the centred study cell is redrawn
       (1.105 um, 3 sites instead of 4)
   * - th12_1
     - drive ratio
     - neither version meets its row on one finger (11.5 % and 24.0 mV in 7 sites), and
       both searches then fold B's PMOS into the same sizing in 8 sites, which meets both
       rows (0.4 % and 18.3 mV since its folded PMOS is placed side by side, 1.5 % and
       18.4 mV before). The centred study cell has the shipped widths
   * - th22_1
     - drive ratio
     - both versions meet their rows on one finger in 10 sites, and the drive-ratio one
       is 6 % faster
   * - th23w2_1
     - drive ratio, 16 devices, as at commit 12cc67e
     - no searched sizing of either form meets the drive-ratio row in a layout that the
       generator draws (see above). The centred study cell is the folded 14-device form
   * - inv_2
     - drive ratio
     - both versions meet their rows in 4 sites, the bound, and the drive-ratio one is
       3 % faster. Only the NMOS differs (0.995 um against the floor's 0.84 um)
   * - buf_2
     - drive ratio
     - both versions meet their rows in 5 sites, the bound, and the drive-ratio one is
       2 % faster
   * - th33_1
     - drive ratio
     - 12 sites on one finger (bound 10), against 17 sites for the folded centred version

Targets
-------

The study aimed at fewer sites and a smaller (t_pLH + t_pHL) times area than at commit
12cc67e, whose figures are those of the sign-off run at commit f59bede (the cells did
not change between the two). The figures now are from the sign-off run on the tree of
commit 60ecdd7.

.. list-table::
   :header-rows: 1

   * - cell
     - sites, 12cc67e
     - sites now
     - (t_pLH + t_pHL) x area, 12cc67e (ps um2)
     - now (ps um2)
   * - th12_1
     - 8
     - 8
     - 3604
     - 3576
   * - th22_1
     - 14
     - 10
     - 11181
     - 6747
   * - th23w2_1
     - 20
     - 18
     - 16410
     - 14712

th23w2_1's product is met (511.4 ps over 28.77 um2). Its width target (14 sites or
fewer) is missed and stands in ``signoff/pending`` with its figure: none of the folded
sizings that meet the drive-ratio row on the fold netlist is drawn within the limits.

Figures
-------

The tables below come from runs on the tree of commit cc0bc14: the sizing bench on the
fold stage's netlists (``benches/sizing.py --schematic``, the "fold netlist" columns) and
the same bench in ``signoff run signoff/slate.toml``, on the netlists that ``signoff``
extracts for the library cells and ``benches/extract.tcl`` for the study cells. The
search records are those of the three search runs above (``study/widths.toml``). Area is
the cell boundary, and single contacts are the diffusion nodes on one licon
(``checks/contacts.py``). The search records list every drawn sizing with the
held-contact setting that drew it, the aim, the figure predicted from the fold netlist,
the fold netlist's own figure and the extracted one, in mV for centred versions and % for
drive-ratio ones.

.. include:: sizing_figures.rst
