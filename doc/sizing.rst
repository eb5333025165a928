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
in Parts 4 and 5. The drive-ratio sizing widens the pull-ups until the mean t_pLH equals
the mean t_pHL. The threshold-centred sizing widens them until the worst switching
threshold is nearest VDD/2. Both are drawn by the generator and measured after
extraction at the typical corner. One of them is the library cell, and the other is a
study cell (``study/study_CELL_VERSION.spice``) that never leaves the study. NMOS stay at
0.42 um, the narrowest finger, so only the PMOS move.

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

Widths were first found on the schematics by ``benches/search.py``, which sweeps each
device group of ``study/search.toml`` over 9 widths, twice, narrowing around the best.
The drive-ratio search takes the width where the signed mismatch changes sign, and the
centred search the width with the least threshold error. No PMOS is set between 1.105
and 1.18 um, where it would fold into two fingers too narrow for two contacts each. The
result is ``study/widths.toml``, from two runs with a 100 ns ramp.

The layouts moved the figures. Folded fingers and wiring made th22_1's delays about 70 %
longer than on the schematic, and its drive-ratio version, 0.2 % on the schematic, was
5.8 % after extraction. So ``benches/refine.py`` drew and extracted th22_1 with 1.05,
1.10, 1.18 and 1.26 um of reset PMOS and measured each. The mismatch was 12.9, 10.2,
1.8 and 2.2 %, changing sign between the last two, so both versions of th22_1 take
1.22 um. The centred version kept its 1.10 um hold-0 PMOS (threshold errors 11.6, 11.6
and 14.5 mV at 1.18, 1.26 and 1.34 um of reset).

Choice
------

.. list-table::
   :header-rows: 1

   * - cell
     - ships
     - reason
   * - inv_1
     - drive ratio
     - the centred inverter needs 1.18 um of PMOS, which folds into two fingers and a
       fourth site (a third more area), for a threshold 4 mV nearer the middle. The
       drive-ratio inverter is 5 mV off, inside the 10 mV of the centred row, and the
       inverter rows of the specification bound its delay ratio
   * - th12_1
     - centred
     - same site count and the same t_pLH + t_pHL within a few percent, 10 mV nearer
       the middle on its worst input, and less PMOS on A and B
   * - th22_1
     - centred
     - the two versions differ only in the hold-0 PMOS (1.10 against 1.05 um), with the
       same area and delay sum, and the centred one has the smaller threshold error
   * - th23w2_1
     - drive ratio
     - neither version meets the 20 mV of the centred row (see below), and the centred
       one is further off, 19 % slower in t_pLH + t_pHL and draws 15 % more energy, at
       the same 20 sites

th23w2_1 has no centred sizing within 20 mV. With B = C = 0, A rises against the reset
stack and the hold-0 branch, and falls against its own set device (0.42 um, straight
from ZN to VGND) and the hold-1 branch. Lifting the falling threshold takes a wide
reset stack, and the same stack then pushes the rising threshold up while A with C = 1
(reset off) stays low. The schematic search settled at 41 mV with a tapered stack of
4.0, 2.16 and 1.05 um. Drawn and extracted with 2.01, 3.0 and 5.0 um for the first
reset PMOS, the centred version was 50.2, 47.7 and 56.7 mV off, so it keeps 3.0 um.
After extraction the drive-ratio version, 40.9 mV off, is nearer than any centred
candidate measured. The row stays in ``signoff/pending``.

Figures
-------

The tables below come from two runs of the sizing bench at commit f59bede: on the
schematics (``benches/sizing.py --schematic``) and in the whole sign-off run, on the
netlists that ``signoff`` extracts for the library cells and ``benches/extract.tcl``
for the study cells. Only the columns marked schematic are of the first. Area is the
cell boundary, and single contacts are the diffusion nodes on one licon
(``checks/contacts.py``). th22_1 and study_th22_1_ratio were drawn in 14 sites then.
Since commit 6466314 both are drawn in 11 sites (``doc/generator.rst``), and the tables
still give the figures of the 14-site layouts.

.. include:: sizing_figures.rst
