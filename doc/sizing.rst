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
devices that drive the output keep at least the widths of inv_1 (0.42 and 1.07 um), so
that every cell of drive 1 settles at the largest load of the Liberty tables. An
earlier search without that floor balanced th23w2_1's delays with a 0.575 um output
PMOS, and the characteriser refused it at the slow corner (Z 34 mV short of its rail at
120 fF).

The search on the schematic takes one device at a time and runs its present width and
four more spread over its span, each candidate in an ngspice run of its own, and keeps
the best. Two rounds go over every device, the second over a narrower span around the
first round's choice. The centred version ranks candidates by threshold error. The
drive-ratio version ranks them by delay mismatch until one is inside the aim, and then
by t_pLH + t_pHL, so that the faster of two balanced sizings wins. Inside the aim a
device on one finger always beats a folded one.

The schematic is not the layout, so the search aims inside a guard band and then draws
the result:

1. The aim is the row's limit less a guard band. At first the guard is the shift of the
   same figure between the schematic and the extracted cell at commit f59bede.
2. Every search starts from the same point, whatever the schematic holds: NMOS at
   0.42 um and PMOS at 1.105 um, the output stage no narrower than inv_1. Every device
   stays on one finger. The best sizing is drawn by ``slategen``, extracted by
   ``benches/extract.tcl`` and measured, thresholds and delays.
3. If it meets the row, that is the version. If not, the drawn cell gives a shift for
   every transition (a threshold offset and a delay factor), which is applied to the
   schematic figures of the next search. After a second miss, the error of that
   corrected prediction becomes the guard.
4. Devices may fold only after a drawn single-finger sizing has missed and no corrected
   single-finger sizing meets the row.
5. At most three sizings are drawn. Where none meets the row, the one with the least
   error is kept and its row stays in ``signoff/pending`` with the figure.

Each search is bounded by count: three drawings, two stages, two rounds and five
candidates per device. Every measurement is kept with the netlists and bench settings
it ran on, so a search run again on the same folder repeats only the drawings. The run
that wrote ``study/widths.toml`` took 58 minutes on 8 cores shared with other runs, and
it read the measurements of inv_1, th12_1 and th22_1 back from an earlier run on the
same folder. CI therefore runs the sizing bench on the chosen versions, not the search.

The two forms of th23w2_1
-------------------------

th23w2_1 has a 16-device form, in which the reset stack and the hold-0 branch each have
their own A device, and a 14-device form (``study/forms/``), in which one A device at
VPWR serves both. Both forms went through the same search. Neither meets a row at the
widths that the generator draws under th23w2_1's held-contact setting:

.. list-table::
   :header-rows: 1

   * - form and version
     - drawn on one finger
     - folded
   * - 16-device, drive ratio
     - 15 sites, 22.6 %
     - placement at 19 sites undecided at its work limit
   * - 16-device, centred
     - 14 sites, 79.9 mV
     - placement at 19 sites undecided at its work limit
   * - 14-device, drive ratio
     - 13 sites, 27.9 %
     - placement at 20 sites undecided at its work limit
   * - 14-device, centred
     - 13 sites, 33.7 mV
     - no layout from 12 to 18 sites

On one finger, inv_1's output stage makes Z rise fast, while ZN rises slowly through
three or four PMOS in series, so t_pHL stays 20 to 30 % longer than t_pLH. The folded
sizings that the search then finds put three to six devices on two fingers, and with
held contacts refused the placement search either proves that no layout exists up to
18 sites or leaves a placement at 19 or 20 sites undecided at its work limit. With held
contacts allowed, one slategen run outside the search drew the folded 14-device centred
sizing in 17 sites, spending 88.7 of the 120 work units in 362 s, and it measured
30.6 mV after extraction (16.1 mV on the schematic). So no sizing found for either form
meets the 20 mV row, and th23w2_1 keeps the 16-device form at its widths of commit
12cc67e (20 sites), which meets the drive-ratio row (3.7 % after extraction in the
sign-off run at commit 34b7128). The centred row stays in ``signoff/pending``.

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
     - 8 sites against 9. Neither version meets its row on one finger (11.5 % and
       24.0 mV in 7 sites), so both fold PMOS
   * - th22_1
     - drive ratio
     - both versions meet their rows on one finger in 10 sites, and the drive-ratio one
       is 6 % faster
   * - th23w2_1
     - drive ratio, 16 devices, as at commit 12cc67e
     - no searched sizing of either form meets a row (see above)

Targets
-------

The change aimed at fewer sites and a smaller (t_pLH + t_pHL) times area than at commit
12cc67e, whose figures are those of the sign-off run at commit f59bede (the cells did
not change between the two). The new figures are from the sign-off run at commit
34b7128.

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
     - 3571
   * - th22_1
     - 14
     - 10
     - 11181
     - 6747
   * - th23w2_1
     - 20
     - 20
     - 16410
     - 16798

th23w2_1's two targets (14 sites or fewer, and a smaller product) are missed and stand
in ``signoff/pending`` with their figures. Its product grew although its widths did not,
because the via spots of routing moved its layout after commit 12cc67e.

Figures
-------

The tables below come from three runs at commit 34b7128: the sizing bench on the schematics
(``benches/sizing.py --schematic``), the sizing bench in the whole sign-off run, on the
netlists that ``signoff`` extracts for the library cells and ``benches/extract.tcl``
for the study cells, and the search itself (``benches/search.py``, whose record is
``study/widths.toml``). Area is the cell boundary, and single contacts are the diffusion
nodes on one licon (``checks/contacts.py``). The search records list every drawn
sizing with the aim, the figure predicted from the schematic, the schematic's own figure
and the extracted one, in mV for centred versions and % for drive-ratio ones.

.. include:: sizing_figures.rst
