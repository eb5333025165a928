Characterisation
================

Each cell is simulated from the netlist that ``signoff extract`` writes
(``build/extracted/NAME.spice``, Magic's extraction with capacitance), because that is
the netlist the sign-off simulates again. ``char/characterise.py`` runs one ngspice
process per cell and corner, each on one thread, in a pool as wide as the cores the
process may use. A process loads the kit's models from ``libs.tech/combined`` once and
then walks every arc, grid point and leakage state of its cell, changing the input
sources and the load with ``alter`` between transient runs. The figures go to
``build/char/CORNER/CELL.json``. ``char/liberty.py`` turns them into one Liberty file per
corner, and ``char/verilog.py`` writes the Verilog models from the typical one.

.. code-block:: text

   cells/NAME.spice -> slategen -> build/gds/NAME.gds -> signoff extract -> build/extracted/NAME.spice
        -> char/characterise.py -> build/char/CORNER/NAME.json
        -> char/liberty.py -> build/lib/slate__CORNER.lib -> char/verilog.py -> build/verilog/NAME.v

``make views`` builds all of it, ``make views-update`` copies the Liberty and Verilog
into ``lib/`` and ``verilog/``, and the sign-off's ``rebuilt`` check compares the
committed files with a fresh build in every CI run.

Corners
-------

The corners are those of the locked limits file, and the Liberty file names follow from
them.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - VDD
     - temperature
     - Liberty
   * - tt
     - ``tt`` of ``sky130.lib.spice``
     - 1.80 V
     - 25 C
     - ``lib/slate__tt_025C_1v80.lib``
   * - ss
     - ``ss``
     - 1.60 V
     - 100 C
     - ``lib/slate__ss_100C_1v60.lib``

What a table entry is
---------------------

Every number below lives in ``[char]`` of ``tech/slate.toml``.

.. list-table::
   :header-rows: 1

   * - item
     - rule
   * - input edge
     - a straight ramp. Its 20 % to 80 % time is the table's input slew, so the whole
       ramp lasts the slew over 0.6
   * - delay
     - from the input's 50 % crossing to the output's last 50 % crossing
   * - output slew
     - from the last 20 % crossing to the last 80 % crossing of the output
   * - input slews
     - seven, 0.01 ns to 1.5 ns, the kit's own axis
   * - loads
     - seven, geometric from 0.5 fF to 120 fF times the drive (the number after the
       underscore in the cell's name). At 120 fF a ``_1`` cell's output slew is about
       1 ns at tt, close to the last input slew
   * - load
     - an ideal capacitor on the output
   * - transient step
     - at most 5 ps, fixed for every arc (gear integration, reltol 1e-3)
   * - start state
     - the shortest run of single-input moves from an input vector that decides the
       output, each move held 2 ns before the next one or the measured edge
   * - end of a run
     - 1 ns after the input ramp, plus 40 ns per pF of load. The output must then be
       within 2 % of VDD of its rail, or the cell fails

A run that ngspice aborts, a wave file with a line that is not a row of numbers, an
output that never crosses 20 %, 50 % or 80 %, and an output that ends short of its rail
each stop the cell with its name, corner, arc and grid point. No figure is ever left
out or set to zero.

The start state matters for the hysteresis cells, because the floating nodes of the
series stacks keep the charge of the earlier vectors. Each table entry is measured from
the start state in the table above and stands for that history alone. For th23w2_1's A
falling with B and C at 0, the run starts at 100 and A falls alone, with no move before
it. A NULL wave in which B or C falls before A also reaches 100, and after it A's
falling delay exceeds its entries by more than the 5 % to which the sign-off holds the
tables. PH1 and PH2, the nodes of the hold-0 stack, float while Z is 1 and keep what the
earlier vectors left on them, and ZN must charge them through XPHA as A falls. We have
one figure for this case, from th23w2_1 as drawn at commit 2081119 (tt, slew 0.1225 ns,
0.5 fF). After B and C fell together from 111, A's fall took 175.9 ps against the
entry's 157.4 ps, 12 % over. This case fails. Neither the characterisation nor the
sign-off's re-simulation of the tables runs it, so timing from these entries or from the
Verilog delays is optimistic after such a wave. On the present drawing the same entry
reads 162.5 ps. The sizing bench reaches 100 the same way (B and C fall together from
111), but it sets the two sizings against each other, never against the Liberty.

Hysteresis cells
----------------

th22_1, th23w2_1 and th33_1 are sequential cells in Liberty. A ``statetable`` over the inputs
and the internal node ``IQ`` gives the next state for every input vector (``H`` where the
set function holds, ``L`` where every input is 0, ``N`` for hold), and ``Z`` has the
function ``IQ``. Each input has one timing group for the rising output and one for the
falling output, and its ``when`` condition names exactly the side states in which that
input completes the set or the reset.

.. list-table::
   :header-rows: 1

   * - cell
     - input
     - Z rises when
     - Z falls when
   * - th22_1
     - A
     - ``B``
     - ``!B``
   * - th22_1
     - B
     - ``A``
     - ``!A``
   * - th23w2_1
     - A
     - ``!B&!C | !B&C | B&!C``
     - ``!B&!C``
   * - th23w2_1
     - B
     - ``!A&C``
     - ``!A&!C``
   * - th23w2_1
     - C
     - ``!A&B``
     - ``!A&!B``
   * - th33_1
     - A
     - ``B&C``
     - ``!B&!C``
   * - th33_1
     - B
     - ``A&C``
     - ``!A&!C``
   * - th33_1
     - C
     - ``A&B``
     - ``!A&!B``

Where a condition allows several side states (th23w2_1's A rising), every one of them
is simulated at each grid point, and the entry is the delay of the slowest, with that
state's output slew and energy. The JSON keeps which side state was the slowest. inv_1,
inv_2, buf_2 and th12_1 are combinational, with one timing group per input and no
condition.

Power and capacitance
---------------------

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - internal energy (``rise_power``, ``fall_power``)
     - the energy that VPWR and VPB deliver between the start and the end of the run,
       less the standing current of the state the edge ends in (taken from that state's
       leakage run), in pJ. For a rising output the load's C VDD^2, which the supply
       delivers as it charges the load, is taken off. A falling output can show a small
       negative energy, because the input's edge pushes charge back into VPWR through
       the PMOS gate capacitance
   * - input energy (``internal_power`` of an input pin)
     - the same energy for an input edge that leaves Z where it is, at each input slew
       and the lightest load. There is one group for each side state and level of Z in
       which both edges of the input are quiet, with that state as its ``when``
       (th22_1's A has ``!B&!Z`` and ``B&Z``). The output may move by less than half
       of VDD during such an edge and must end within 2 % of VDD of its rail
   * - pin capacitance
     - the charge that the input's source delivers over its edge, divided by VDD, at the
       quickest slew and the lightest load. ``rise_capacitance`` and
       ``fall_capacitance`` are the means over the input's rising and falling edges,
       ``capacitance`` their mean
   * - leakage
     - every state the cell can hold (every input vector, and both values of Z where the
       inputs hold it). Each state is reached like a start state and held for 20 us
       with steps of up to 1 us, and the standing power is then read from every source
       at VDD, inputs included. ``cell_leakage_power`` is the mean over the states

Verilog delays
--------------

``verilog/NAME.v`` is written from the typical Liberty. A hysteresis cell is a
user-defined primitive whose table comes from the ``statetable``. Each ``specify`` path
``(A => Z) = (rise, fall)`` takes the ``cell_rise`` and ``cell_fall`` entries at index 3
of both axes, which is an input slew of 0.1225 ns and a load of 7.7 fF (three inv_1
inputs, or about one th23w2_1 input) for a ``_1`` cell. Where two groups hold the same edge,
the larger entry is taken. Delays are rounded to 1 ps.

Checks of our own
-----------------

The sign-off simulates delays and slews again within 5 % or 2 ps, but energy, leakage
and pin capacitance only within a factor of 1.35, and it does not say which entry a
Verilog delay is. ``tests/test_char.py`` holds these to tighter bounds at one point
each, on the committed typical Liberty. The results below are from that test on the
build of the commit that brought in the input energy.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - bound
     - result (Liberty against second simulation)
   * - inv_1 rising-output energy, slew 0.01 ns, load 7.7 fF
     - a deck written in the test, with ngspice's own ``meas integ`` of the supply current
     - 3 %
     - 7.088 fJ against 7.133 fJ
   * - inv_1 falling-output energy, same point
     - the same deck
     - 3 % or 0.1 fJ
     - -0.601 fJ against -0.595 fJ
   * - inv_1 leakage with A at 0 and at 1
     - a DC operating point in the same deck
     - 2 %
     - 3.295 pW and 519.1 pW, equal to four digits
   * - inv_1 rise and fall capacitance of A, slew 0.01 ns, load 0.5 fF
     - the input source's charge in the same deck, by ``meas integ``
     - 3 %
     - 2.310 fF against 2.303 fF, 2.294 fF against 2.300 fF
   * - th23w2_1 energy of B rising with A at 0 and C at 1, slew 0.01 ns, load 0.5 fF
     - a deck with the characteriser's own input run and window, its own integral, less
       the Liberty's leakage of the end state over the window
     - 3 %
     - 20.63 fJ against 20.67 fJ
   * - th22_1 energy of A rising and falling with B and Z at 0, slew 0.01 ns
     - the same kind of deck
     - 3 % or 0.1 fJ
     - -6.828 fJ against -6.770 fJ, 11.38 fJ against 11.44 fJ
   * - Verilog delay entry
     - a test Liberty whose entries encode their edge, row and column
       (``tests/cases/char/entries.lib``), and every specify path of the committed models
       against the committed Liberty, which must hold the same paths
     - exact (1 ps rounding)
     - passes

The tests also feed the measurement a missing netlist, a netlist without the cell, a
model that ngspice cannot load, a garbled wave line and a garbled printed value, which
must each fail. Each limit of the measurement has a case on both sides: an output that
ends 1.9 % and 2.1 % short of its rail (2 %), a held output at 0.17 V and 0.19 V (a
state counts as lost past 10 % of VDD), and an input that crosses its half-swing once
and twice. The slowest side state is picked from unequal delays given in both orders.

What the tables leave out
-------------------------

The slow recharge of floating stack nodes after the end of a run is not in the energy
tables. For th23w2_1's B rising with A at 0 and C at 1 (tt, 0.01 ns, 0.5 fF), a review
deck at commit 2081119 gave 20.67 fJ within the run's window and 24.04 fJ over 400 ns.
th22_1 and inv_1 hardly show it. The same review found that the input pins had no
``internal_power`` at first (th22_1's quiet A edges took about 11 % of the energy of
its two switching arcs), which the input energy above now covers.

Step
----

The step was checked on the quickest arc of two cells at tt, the first arc at an input
slew of 0.01 ns and a load of 0.5 fF, with ``char/characterise.py --step-check``.

.. list-table::
   :header-rows: 1

   * - arc
     - step 5 ps
     - step 0.5 ps
     - difference
   * - inv_1, A rising (Y falling)
     - 18.612 ps delay, 12.650 ps slew
     - 18.770 ps, 12.250 ps
     - -0.16 ps, +0.40 ps
   * - th23w2_1, A rising with B and C at 0
     - 105.221 ps, 45.835 ps
     - 105.376 ps, 45.434 ps
     - -0.16 ps, +0.40 ps

Both differences lie well inside the sign-off's 2 ps, so the 5 ps step stays.
