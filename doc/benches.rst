Benches of inv_1 and the cells with no logic
=============================================

Four ngspice decks in ``benches/`` hold inv_1, tap_1, fill_1 and fill_2 to their rows of
the specification. ``signoff`` runs each deck at tt and ss on the netlists that it extracts
from our layouts, supplies the models, the supply ``{vdd}`` and the cells, and judges every
value that a deck prints as ``name = number``. The sizing bench, which also measures inv_1,
is described in ``doc/sizing.rst``.

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - figures
   * - ``inv_vtc.sp``
     - inv_1 with its input swept from 0 to VDD in 1 mV steps, no load
     - the output at an input of 0 and of VDD first, then V_M, V_IL, V_IH, V_OH, V_OL and
       both noise margins as shares of VDD, and the steepest gain as a ratio of voltages
   * - ``inv_delay.sp``
     - a ramp into an inv_1 driver, the inv_1 under test, four inv_1 inputs as its load
     - t_pLH, t_pHL, their ratio, and the 20 % to 80 % slews at the input and output
   * - ``rails.sp``
     - tap_1 and inv_1 abutted and extracted together, then tap_1, fill_1 and fill_2 each
       on a supply of its own
     - the drop across each tie with 1 uA through it, then the current from VPWR to VGND
   * - ``compare.sp``
     - inv_1 and sky130_fd_sc_hd__inv_1 fed by one inv_1 driver, each into four inv_1
       inputs and on a supply of its own
     - delay, energy per transition and leakage, ours over the kit cell's

Transfer curve
--------------

The deck first solves two operating points, with the input at 0 and at VDD, and prints the
output of each as ``rail_high`` and ``rail_low``. Only when both meet their rows does it
sweep the input and print the rest. An output that misses a rail has a curve whose margins
mean nothing, and a broken pull-up must be caught by the rail row before any other figure
is measured. The deck reads the rows' bounds from ``build/benches/limits.spice``, which
``benches/limits.py`` writes from ``signoff/slate.limits.toml``, so the gate and the rows
cannot drift apart.

V_M is where the output equals the input. V_IL and V_IH are the input levels where the
slope of the curve falls through -1 and rises back through it, and V_OH and V_OL are the
outputs there. NM_H is V_OH - V_IH and NM_L is V_IL - V_OL. The gain is the steepest
slope's magnitude. It is the change of the output over the change of the input, a ratio
of two voltages that VDD does not scale. The slope at V_M is printed too (``gain_vm``),
but no row holds it.

Fanout-of-four delay
--------------------

A ramp of 100 ps drives an inv_1, which drives the cell under test and three more inv_1
inputs. The cell under test drives four inv_1 inputs. Loading the driver like the cell
gives the cell an input edge like the one it makes itself, with the real tail of a gate's
output rather than a straight ramp. Delays are taken at 50 % of VDD and slews from 20 % to
80 %. t_pLH is the output rising, on the falling input edge.

Ties and rail current
---------------------

A tie shows only as a voltage. tap_1 has no device, so a tap_1 whose N tap lost its
contacts still draws no current from VPWR, and LVS has nothing in it to compare.
``benches/extract.tcl`` therefore places tap_1 and inv_1 side by side (``make benches``),
flattens them, labels the ports of inv_1 again (its N well as VPB and its P well as VNB),
and extracts the row with ``ext2spice short resistor``. Magic would merge ports that the
layout shorts, so the well and VPWR would become one node. With the option each shorted
pair keeps a 0 ohm resistor between its ports, and the deck can reach both.

The deck draws 1 uA out of VPB and, in a second operating point, pushes 1 uA into VNB, each
with the other current at 0, and prints the drop from VPWR to the well and from the
substrate to VGND. With the tie in place the drop is that of the resistor. Without it the
current must flow through a junction of inv_1 (the PMOS source and drain into the well,
or the substrate into the NMOS source), which takes about 0.7 V. Magic extracts no
resistance of the tie, so the rows show that each tie exists, not what it is worth.

The rail current comes after the ties. tap_1, fill_1 and fill_2 hold no device, so their
extracted netlists carry capacitance alone and the DC current is zero. The only path in
silicon, the reverse-biased junction between the N well and the substrate, is not in the
netlists: Magic extracts no device for it, and the PDK's ngspice models have no diode of
that kind.

Beside sky130_fd_sc_hd__inv_1
-----------------------------

``signoff`` extracts sky130_fd_sc_hd__inv_1 from the PDK's layout when a deck names it.
The kit cell has an NMOS of 0.65 um and a high-threshold PMOS of 1.00 um, against our 0.42 um
and 1.07 um standard-threshold devices. One inv_1 driver feeds both inputs, so both cells
see the same edge, and each drives four inv_1 inputs. Each cell has its own supply source.
The energy per transition is the energy that the source delivers from 0 to 3.2 ns, over a
rising and a falling input edge, divided by two, so it counts the charge of the load but
not that of the cell's input, which the driver supplies. Leakage is the source current with
the input at 0 and at 1, averaged. The delay row binds at 1.5 times the kit cell, and the
stretch row prints the goal of 1.0.

Faults
------

Three planted faults belong to these decks, each a patch in ``tests/faults/`` that
``signoff run --only faults`` applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
   * - PMOS source tied to ground
     - ``pmos_source.patch`` moves the source of XP in ``cells/inv_1.spice`` from VPWR to
       VGND. Our generator refuses that schematic (VPWR reaches no device, and VGND cannot
       reach the P diffusion in the template), so the patch also drops the first refusal
       and takes the P contact down to the VGND rail on met1, as a generator that let the
       error through would. The build is ``cargo build`` and ``make gds-inv_1``.
     - ``spec:inv_rail_high``
   * - tap_1 without its well tie
     - ``tap_well_tie.patch`` leaves the licon contacts out of tap_1's N tap. The build
       redraws tap_1 and extracts the row again (``make build/benches/rails_tap_inv_1.spice``).
     - ``spec:rails_tap_well_tie``
   * - tap_1 without its substrate tie
     - ``tap_substrate_tie.patch`` leaves them out of the P tap, with the same build
     - ``spec:rails_tap_substrate_tie``

Results
-------

The figures below come from the sign-off run of ``make signoff`` on the tree of commit
7a3f5f1 (SIGNOFF OPEN, with every bench row of this document met) and from its faults
check, in which all five faults were caught. The sign-off runs of ``.ci/run`` at commit
ff39b88 printed the same figures. Shares are of VDD, which is 1.80 V at tt and 1.60 V at
ss, and the two gains are ratios of voltages.

.. list-table:: inv_vtc
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss
   * - ``rail_high``
     - at least 0.99
     - 1.000
     - 1.000
   * - ``rail_low``
     - at most 0.01
     - 3.7e-7
     - 4.3e-6
   * - V_M
     - 0.42 to 0.55
     - 0.4976
     - 0.5360
   * - V_IL, V_IH
     -
     - 0.4249, 0.5662
     - 0.4730, 0.6021
   * - V_OH, V_OL
     -
     - 0.9698, 0.0428
     - 0.9678, 0.0385
   * - NM_H
     - at least 0.35
     - 0.4036
     - 0.3657
   * - NM_L
     - at least 0.35
     - 0.3821
     - 0.4344
   * - steepest gain
     - at least 6
     - 11.62
     - 13.57
   * - gain at V_M
     -
     - 11.46
     - 13.44

At ss the slow PMOS pulls V_M up to 0.536 of VDD, close to its upper bound, and NM_H
down to 0.366.

.. list-table:: inv_delay
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss
   * - t_pLH / t_pHL
     - 0.8 to 1.25
     - 0.976
     - 0.878
   * - t_pLH, t_pHL (ps)
     -
     - 92.8, 95.1
     - 134.2, 152.7
   * - input slew rising, falling (ps)
     -
     - 86.4, 70.5
     - 103.3, 120.4
   * - output slew rising, falling (ps)
     -
     - 99.1, 86.3
     - 128.2, 141.6

.. list-table:: rails
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss
   * - well drop, tie in place (mV)
     - at most 100
     - 0
     - 0
   * - substrate drop, tie in place (mV)
     - at most 100
     - 1e-15
     - 1e-15
   * - well drop, ``tap_well_tie`` fault (mV)
     - must fail
     - 713.3
     - 553.1
   * - substrate drop, ``tap_substrate_tie`` fault (mV)
     - must fail
     - 709.7
     - 571.5
   * - current of tap_1, fill_1, fill_2 (nA)
     - at most 1 each
     - 0, 0, 0
     - 0, 0, 0

With the PMOS-source fault, ``rail_high`` reads 0.117 at tt and 0.063 at ss, and the
deck prints nothing after the rails.

.. list-table:: compare, inv_1 against sky130_fd_sc_hd__inv_1
   :header-rows: 1

   * - figure
     - tt, ours
     - tt, kit
     - ss, ours
     - ss, kit
   * - t_pLH (ps)
     - 75.2
     - 105.4
     - 104.3
     - 155.2
   * - t_pHL (ps)
     - 76.7
     - 55.5
     - 124.3
     - 83.5
   * - mean delay, ours over the kit's (row at most 1.5, goal 1.0)
     - 0.943
     -
     - 0.957
     -
   * - energy per transition (fJ)
     - 17.93
     - 18.12
     - 14.18
     - 14.32
   * - leakage with A at 0, at 1 (pA)
     - 1.83, 288.4
     - 1.91, 3.30
     - 2.77, 1768
     - 5.70, 3.97

inv_1 is a little faster than the kit's inverter on the mean of its two delays, and much
better balanced, because the kit cell's high-threshold PMOS of 1.00 um rises slowly. It
pays in leakage: with A at 1 our standard-threshold PMOS leaks 87 times as much at tt, and
the mean leakage is 56 times the kit cell's at tt and 183 times at ss. No row binds the
leakage.

Second sources
--------------

``benches/crosscheck.py`` compares one figure of each kind at tt with a second source, and
``tests/test_benches.py`` runs it in every ``make check``. It takes the decks' figures from
``signoff sim``, the same runs that the sign-off makes, and its bounds are in the
``[crosscheck]`` table of ``tech/slate.toml``.

.. list-table::
   :header-rows: 1

   * - figure
     - second source
     - bound
   * - V_M
     - the ramp threshold of inv_1 from the sizing bench's own deck, on each input edge
     - 3 mV
   * - NM_H and NM_L
     - the same ramps, with V_IL and V_IH as the sizing bench finds them and V_OH and V_OL
       the ramp's output at V_IL and at V_IH
     - 5 mV
   * - t_pLH and t_pHL
     - the typical Liberty's ``cell_rise`` and ``cell_fall`` at the deck's input slew and
       a load of four times the Liberty's capacitance of A, and the two in the same
       order as in the Liberty
     - 10 %, same order
   * - output slews
     - ``rise_transition`` and ``fall_transition`` at the same point, in the same order
     - 25 %, same order
   * - tie drops with the tie
     - 1 uA times the resistor that the row's netlist holds between the ports
     - 1 mV
   * - tie drops without the tie, at tt and ss
     - a hand estimate of the junction from the BSIM4 parameters of the device's model bin
       (``jss``, ``jsws``, ``njs``, ``xtis``, ``tnom``, with the gate edge taken off the
       perimeter as ``permod = 1`` asks) and the extracted areas and perimeters, against
       an ngspice run of inv_1 alone with its well or its substrate fed only by the 1 uA
     - 1 %
   * - inv_1 leakage with A at 0 and at 1
     - the typical Liberty's ``leakage_power`` of that state over VDD
     - 2 %
   * - rail current of tap_1, fill_1 and fill_2
     - zero, for a netlist that holds no device, which the script checks
     - 1e-6 nA

The sizing bench takes V_IL and V_IH as the first and last points of a 1 mV grid of its
slow ramp's input where the magnitude of the slope is at least 1. Its own ``nm_low_mv``
and ``nm_high_mv`` take V_OL and V_OH as the lowest and highest output of the ramp, which
are the rails, so they are not the deck's margins. The comparison therefore reads the
ramp's curve and takes V_OH and V_OL as its output at V_IL and at V_IH, as the deck does.
The grid alone can move a ramp's margin by about 2 mV (1 mV on the input level and as much
again on the output, where the slope is 1), and the bound of 5 mV allows for that.

The drop with the tie in place can only be set against 1 uA times a 0 ohm short, so a
deck that read the wrong operating point and printed 0 would still pass that comparison.
The deck itself meets a lost tie in every sign-off run through the two tie faults.

``benches/crosscheck.py`` on the build of commit 7a3f5f1 gave the following, every
comparison within its bound.

.. list-table::
   :header-rows: 1

   * - figure
     - deck
     - second source
   * - V_M against the ramp threshold, A rising and falling (mV)
     - 895.7
     - 895.7, 895.0
   * - t_pLH, t_pHL at 9.21 fF (ps)
     - 92.8, 95.1
     - 86.4, 92.5
   * - output slew rising, falling (ps)
     - 99.1, 86.3
     - 82.9, 75.0
   * - well, substrate drop without the tie, tt (mV)
     - 713.3, 709.7
     - 712.6, 709.5
   * - well, substrate drop without the tie, ss (mV)
     - 553.1, 571.5
     - 552.0, 571.3
   * - inv_1 leakage with A at 0, at 1 (pA)
     - 1.831, 288.38
     - 1.831, 288.38

The deck's delays and output slews are longer than the Liberty's. A run outside the
project on the same extracted inv_1 shows why: a straight ramp of the same slew into
9.21 fF gives 86.4 ps and 81.1 ps, as the Liberty does, four inv_1 inputs in place of the
capacitor give 83.4 ps and 90.4 ps, and the driver's edge in place of the ramp gives the
deck's 92.8 ps and 99.1 ps. The slew bound is wide for that reason, and the order rows
carry the check of the edges.

The noise margins were added to the comparison at commit d52281c. On the build of that
commit, ``benches/crosscheck.py`` gave every figure of the table above again, and the
following for the margins, each within its bound.

.. list-table::
   :header-rows: 1

   * - figure
     - deck
     - ramp, A rising
     - ramp, A falling
   * - NM_H (mV)
     - 726.5
     - 726.6
     - 726.3
   * - NM_L (mV)
     - 687.7
     - 687.7
     - 687.9

The deck's NM_H and NM_L lie 38.8 mV apart, so margins swapped, in the deck or in the
comparison, miss the bound by more than 30 mV. The ramps of that run have V_IL = 765 mV and
V_IH = 1019 mV on both edges (the deck's 0.4249 and 0.5662 of VDD are 764.8 mV and
1019.1 mV). Read by the sizing bench itself, the same ramps give ``nm_low_mv`` = 765.0 and
``nm_high_mv`` = 781.0, which are 77.3 mV and 54.5 mV above the deck's margins. That is
more than the 38.8 mV between NM_H and NM_L. A bound wide enough to pass them would also
pass the deck's NM_H set against ``nm_low_mv``, which is 38.5 mV off.
