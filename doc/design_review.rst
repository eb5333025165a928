Design review
=============

Before design work the plan went to reviewers who had no part in it, and each
finding below came with a failing case worked through the plan. The table keeps the
case, its severity, what was done and what now covers it. Rows R1 to R9 are the
operation and limits findings, B1 to B5 the budget findings, and C1 and C2 the cases
of the second review, which were found by reading the plan and the specification.
S1 to S5 come from the review of the sizing study, G1 to G7 from the review of the
generator at scale, K1 to K5 from the review of the characterisation and D1 from the
review of the dense central gates. A1 onwards come from the review of the per-cell
held-contact rule and the via spots, E1 onwards from the review of the inverter and
rails benches, H1 onwards from the review of the hold bench, and F1 to F7 from the
review of the finger-true study and the recorded placements.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A fault whose build reruns extraction, characterisation or the block fails in the
       build, which signoff counts as no catch, so every fault would miss.
     - high
     - A fault's build redraws the patched cell alone (``make gds-CELL``, after
       ``cargo build`` where the generator is patched).
     - ``signoff run --only faults`` at commit 5c585ff: poly_contact is caught by
       lvs:th22_1, whose port A lacks its two nfet and two pfet gates. The faults check
       of the whole run in ``.ci/run`` at 5c585ff catches it again. ``signoff run
       --only faults`` on the change of commit 2081119 catches th23w2_swap by
       logic:th23w2_1/tt/liberty/Z (A=1 with B and C at 0 leaves Z at 0 V, and the
       model says 1). Later faults are proved the same way when they land: pmos_source,
       tap_well_tie and tap_substrate_tie on the change of commit 7a3f5f1 (5 of 5
       caught, ``doc/benches.rst``).
   * - R2
     - Pads of neighbouring gates at 0.48 pitch sit 0.21 apart, exactly poly.2, and li1
       on neighbouring half-site columns sits 0.07 apart, which a 0.48 grid never sees.
       The kit's deck passes both.
     - high
     - Two pad rows 0.38 apart, alternating by gate position (0.216 corner to corner).
       The router works on half-site columns and writes every li1 spacing under
       0.175 um into its model. ``checks/margins.py`` fails any poly spacing under
       0.215 um or li1 spacing under 0.175 um.
     - ``tests/test_margins.py`` (0.210 and 0.215, 0.170 and 0.175, two gaps in both
       orders), ``reports/margins.txt`` for every cell, ``tests/test_template.py``.
   * - R3
     - A 0.75 um NMOS folded at a 0.74 um limit gives fingers of 0.375 um, which have no
       model bin. A 1.13 um PMOS folds into 0.565 um fingers on single contacts.
     - medium
     - The fewest fingers under the limit, each 0.42 um or more, else the cell fails with
       the width in the message. The fewest fingers are the widest, so two-contact
       fingers (0.59 um) are taken wherever a count gives them.
     - ``fold`` unit tests in ``gen/src/fold.rs``: at the limit, the limit plus 5 nm,
       and 0.84 um.
   * - R4
     - ``signoff extract`` takes only configured cells, and the hs maj3_1 has no netlist
       on the machine, so the study and compare benches cannot run as planned.
     - high
     - Our own Magic extraction of the study inverters and of maj3_1, renamed outside
       the kit's names, with binding compare rows.
     - The study cells are extracted by ``benches/extract.tcl`` and measured by the
       ``sizing`` bench. The ``compare`` bench holds inv_1 beside
       sky130_fd_sc_hd__inv_1, which ``signoff`` extracts from the PDK's layout itself,
       with the binding row ``compare_inv_delay``. maj3_1 is not built yet (pending
       ``release1:bench:compare``).
   * - R5
     - Eight retries spent on relabellings and mirror images of one placement, no bound
       on widening, and an unpinned solver that may pick another equal-cost layout.
     - medium
     - Interchangeable fingers keep their index order, only one of a placement and its
       mirror image is taken, every tried placement cuts its net sequence and its mirror
       image with parallel gates taken as one, widening stops 6 sites past the least
       width, ortools pinned, one worker and a fixed seed.
     - ``gen/tests/generator.rs`` (inv_2-like enumeration, parallel gates in a cut, the
       widening bound, an unroutable cell), ``tests/test_rebuild.py`` (byte-identical
       rebuild).
   * - R6
     - The flow purges the spare cells and the conb_1 that ties them, so ``routed``
       fails on a missing row cell.
     - high
     - Netlist through ``SYNTH_NETLIST_FILES``, ``set_dont_touch`` before the floorplan,
       and a master-list step after routing.
     - ``make block`` (``block/keep.tcl`` and ``block/masters.tcl``), the master-list
       cases of ``tests/test_block.py``, and signoff ``routed`` in every run, which
       finds every row cell in the block as now drawn.
   * - R7
     - A contact 0.24 um from the edge leaves 0.23 um between the diffusions of inv_1 and
       its mirror, under difftap.3.
     - high
     - Gates on site centres, contacts on site edges, and no gate at either end position,
       so every diffusion is 0.335 um inside the edge.
     - signoff ``abutment`` in every run, ``tests/test_template.py`` (the template cell
       between two taps through both decks).
   * - R8
     - Two locked rows named a bench (``inv_study``) that the plan lacked, and the plan
       called the pending list locked.
     - high
     - ``inv_study`` is part of the plan, and ``signoff/pending`` is the project's own.
     - signoff ``spec`` in every run, with those rows pending until the study lands.
   * - R9
     - Magic regrows nsdm, psdm and npc when it writes GDS, so Magic's GDS of our .mag
       differs from ours on the implants.
     - medium
     - Our implants and npc go into the .mag as ``MASKHINTS_`` properties that contain
       Magic's regrowth.
     - ``tests/test_views.py``: XOR of Magic's GDS against ours on every layer, for every
       cell and the template cell.
   * - B1
     - The gap between the diffusions holds the two pad rows and nothing else, a pad row
       on a met1 track comes too close to the PMOS, an li1 strap between contacted gates
       comes too close to their pads, and a wide li1 rail leaves the widest NMOS on one
       contact.
     - high
     - Pad rows off the met1 grid, a 0.17 um li1 rail, and N to P straps only at ends,
       breaks, strap columns or as vertical met1. Finger limits derived in
       ``doc/template.rst``.
     - ``tests/test_template.py``: a test cell with contacted neighbours, a strap column
       and a met1 strap through the kit's KLayout deck, Magic's full DRC and the margin
       check.
   * - B2
     - th22_1 has no routable placement without a break, and ranking by breaks first with
       one-site widening spends every attempt on placements that cannot route.
     - high
     - Strap legality is a constraint of placement, which starts at the least width the
       trails of each row allow and widens up to 6 sites past it. Placement also bounds
       the nets passing each half-column by what the met1 tracks carry, and refuses a
       gated contact held between two contacts of another net, which could only leave on
       met1 across that net's route. Widths are in ``doc/template.rst``.
     - ``gen/tests/generator.rs`` (nets passing, the met1 strap column, a held contact, the
       widening bound, least widths). ``tests/test_cases.py`` builds th23_1 and th33_1 and
       runs Magic's full DRC on them. th22_1 and th23w2_1 pass signoff ``drc``, ``lvs``
       and ``abutment`` in every run.
   * - B3
     - A th23_1 routing model is thousands of Booleans, and proving the least wire length
       on one worker within the budget is doubtful.
     - high
     - Proving the least total length stays out of reach. Routing is now a decision for
       every net together, confined to each net's region first, then passes in which each
       net alone is rerouted to its proved least length beside the others. Every solve is decided, and the limits and
       attempts are stated in ``doc/generator.rst``.
     - ``gen/tests/generator.rs`` (a solve cut off by its limit fails the cell, the region
       falls back to the cell only when INFEASIBLE, every net ends at its least length,
       z3 agrees with CP-SAT on each net's least length), the figures of ``make bench``
       in ``doc/generator.rst``.
   * - B4
     - signoff spreads over every core, so its 2-core time is more than twice its 8-core
       time and the CI budget could pass 60 minutes.
     - medium
     - The whole run is timed on this machine and under ``taskset -c 0,1``.
     - ``doc/budget.rst``.
   * - B5
     - No sky130_fd_sc_hs transistor netlist exists on the machine, and the hs Liberty
       has no slow corner.
     - medium
     - As R4, with the slow corner compared by simulation only.
     - Not built yet (pending ``release1:bench:compare``).
   * - C1
     - A tap_1 that lost its well tie still draws no current from VPWR to VGND, so the
       leakage row passes it, and LVS has no device in it to compare.
     - high
     - The rails bench must force a small current through each tie and bind the voltage
       drop before it writes the leakage figure. Until the block exists, signoff's
       ``routed`` check (which compares every transistor's body) is the only other place
       a lost tie would show.
     - The rails bench's tie rows in every run, measured before the rail current, and
       the faults tap_well_tie and tap_substrate_tie, which read 713 and 710 mV at tt
       (``doc/benches.rst``).
   * - C2
     - Only the inverter is sized both ways, and a hysteresis gate has two switching
       thresholds (an input rising with the other at 1, falling with the other at 0), so
       a single V_M is undefined for it, while th22_1 and th23w2_1 are drawn before the
       study.
     - high
     - Every logic cell's pull-up is sized both ways, with the centring target defined for
       the rising and the falling threshold of the hysteresis cells, before its layout is
       fixed.
     - ``doc/sizing.rst`` for inv_1, th12_1, th22_1 and th23w2_1, whose sizes were fixed
       by the study. th23_1, th33_1, inv_2 and buf_2 are pending
       (``release1:case:threshold_sizing``).
   * - S1
     - The tie rows named a drop between the inverter's well and VPWR, but Magic merges
       shorted ports, so the deck has one node too many or reads 1e-15 mV. Current
       forced into a floating nwell reads 5e5 V, a gmin artefact.
     - high
     - Extraction keeps shorted ports apart by a resistor, the current goes out of the
       well and into the substrate, and the limit is 100 mV.
     - ``benches/extract.tcl`` with ``ext2spice short resistor`` on tap_1 abutted to
       inv_1, ``RowTest`` in ``tests/test_benches.py`` (a resistor for each shorted pair,
       none without the tap), and the rails bench's tie rows in every run.
   * - S2
     - "The others hold" left the side state open. th23w2_1's A completes the set with
       B = C = 0 or with C = 1, 40 mV apart, so one choice passes a 20 mV row while the
       other fails it.
     - high
     - Thresholds and delays are taken over every completing side state, the worst is
       the figure, and ``doc/sizing.rst`` lists the states.
     - The ``sizing`` bench in every run. ``tests/test_sizing.py`` lists th23w2_1's eight
       transitions and picks the worst of two unequal thresholds in both orders.
   * - S3
     - V_IL and V_IH where the gain is -1 do not exist for th12_1 or the hysteresis
       gates, and one failed measure voided the shared run, inv_1's rows included.
     - high
     - V_IL and V_IH are where the magnitude of the gain is 1, on each branch, and each
       cell is measured in ngspice runs of its own.
     - ``tests/test_sizing.py``: a cell whose output never moves prints failed figures
       for itself alone, and the gain levels of a known slope.
   * - S4
     - At uniform sizes th23w2_1's A falls through its threshold 78 mV low, and widening
       the reset stack pushes another threshold high, so centring needs a tapered stack
       and more sites than estimated.
     - medium
     - Both versions' widths were found on the schematics first, then drawn, and the site
       counts in ``doc/template.rst`` are the drawn ones. No tapering reached 20 mV: the
       reset stack that lifts A's falling threshold also lifts its rising one with
       B = C = 0 (``doc/sizing.rst``).
     - The ``sizing`` bench. ``study_th23w2_1_threshold_centre`` is pending with that
       reason.
   * - S5
     - The study doubles the generation of every logic cell, while th22_1 took 127 s to
       generate and th23_1 did not finish in 300 s, so the generation row of the budget
       cannot hold.
     - high
     - The generator was made to scale (one solver process, CP-SAT's own model format,
       routable placements, per-net least routes). Only the other version of each cell
       is drawn for the study, under its own work limit, when the study lands.
     - ``make bench`` in ``doc/generator.rst``, against the bounds of 20 s for th22_1 and
       th23w2_1 and 60 s for th23_1 on one core. The generation of the library and the
       study cells is in ``doc/budget.rst``.

Third round: the generator at scale
-----------------------------------

The changed generator (placement rules, routing scopes, per-net least routes and the
solver process) went to a reviewer with no part in it, who read the code and ran
experiments on a copy. Each finding was checked and mended.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - Only each solve had a limit, so the product of widths, placements, scopes and
       passes allowed a cell tens of hours.
     - medium
     - A cell stops once its solves have spent ``cell_limit`` (120) units. No wall-clock
       watchdog was added, because every limit of the project is a count, so a solver
       that stalled inside one solve would still run until CI's own time-out.
     - ``a_cell_stops_at_its_work_limit`` in ``gen/tests/generator.rs``.
   * - G2
     - A routing that had not settled after the last pass was used without a word, while
       the document said no net could be shortened.
     - medium
     - The summary line and the record say so, and the document says when the claim
       holds.
     - ``routing_left_unsettled_still_builds_and_says_so``.
   * - G3
     - A cut that names a parallel group drops placements with the parallel gates
       permuted, which are different routing problems.
     - medium
     - Kept on purpose, and ``doc/generator.rst`` calls it a guess.
     - ``cuts_take_parallel_gates_as_one``: the permuted th22_1 placement keeps every rule
       without the cut and is refused with it.
   * - G4
     - The rule that a shared series node needs no contact had no test, and without it
       th23w2_1 grew to 15 sites.
     - medium
     - A case with the node shared, and the same case with the node made a port.
     - ``a_series_node_shared_by_its_two_fingers_is_no_held_contact``.
   * - G5
     - z3 counts its resources over the whole process, so in the solver process every z3
       answer after the first reported the sum of all earlier ones.
     - low
     - The work of a z3 solve is the difference of the count around it.
     - ``test_serve_z3_work_is_each_solve_alone`` in ``tests/test_solve.py``.
   * - G6
     - A mistyped net on the gate and the source of one device counts two terminals and
       passed the reader.
     - low
     - The reader counts the devices a net reaches.
     - ``net_on_two_terminals_of_one_device_fails`` in ``gen/src/netlist.rs``.
   * - G7
     - The held-contact test would pass if another rule refused its hand placement.
     - low
     - The test also refuses it with the nets-passing bounds lifted.
     - ``a_contact_between_two_of_another_net_needs_an_open_site``.

Fourth round: the characterisation
----------------------------------

The characteriser, its Liberty and Verilog and the th23w2 fault went to a reviewer with
no part in them, who read the code and ran decks of their own at commit 2081119.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - K1
     - th23w2_1's B rising with A at 0 and C at 1 (tt, 0.01 ns, 0.5 fF) still draws
       254 nA at the end of its run, against 27 pA of leakage, and the energy took that
       current off as the standing one. The entry was 20.10 fJ, where a deck with
       ``meas integ`` over the same window gives 20.67 fJ and 24.04 fJ over 400 ns.
     - medium
     - The energy now takes off the standing current of the end state from its
       leakage run. The tail after the window is not in the tables, and
       ``doc/characterisation.rst`` says so with these figures.
     - ``test_weighted_gate`` (20.63 fJ against 20.67 fJ) and ``test_standing_current``.
   * - K2
     - Input edges that leave Z where it is had no energy in the Liberty. th22_1 with B
       at 0 took -6.27 fJ as A rose and 11.43 fJ as A fell, about 11 % of the 47 fJ of
       the two switching arcs.
     - medium
     - Input pins get ``internal_power`` with one group for each quiet side state and
       level of Z, at each input slew.
     - ``test_quiet_input`` and the sign-off's energy items of each input.
   * - K3
     - The test of the committed Verilog passed with two specify paths of th23w2_1
       deleted and with a delay written as ``9.99e-1``.
     - low
     - The test reads every line between ``specify`` and ``endspecify`` and requires the
       same set of paths as the Liberty.
     - ``test_committed_models``.
   * - K4
     - The document claimed a tighter check of pin capacitance than any test made, and
       the 10 % limit of a held state and the single input crossing had no case on
       either side.
     - low
     - A capacitance row against a second simulation, and cases on both sides of both
       limits.
     - ``test_inverter`` (2.310 fF against 2.303 fF), ``test_lost_state``,
       ``test_input_crosses_once``.
   * - K5
     - The Verilog section called 7.7 fF about three inputs of the library's gates, while
       th22_1 and th23w2_1 inputs are 6 fF to 7.5 fF.
     - low
     - Reworded to three inv_1 inputs or about one th23w2_1 input.
     - ``doc/characterisation.rst``.

Fifth round: dense central threshold gates
------------------------------------------

The plan for denser central gates (the 14-device th23w2_1, the narrowest-cell sizing rule
and the held-contact rule) went to a reviewer with no part in it. D1 landed with the
held-contact setting, and D2 to D5 with the sizing search and the 14-device form.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - A fallback that sends rule-free placements to routing first spends th23_1's work
       on widths 14 to 16, where no placement routes. One UNKNOWN fails the cell, and
       INFEASIBLE proofs near their limits use up the 120-unit cell limit before 17 sites.
     - high
     - The held-contact rule is a setting of each cell in ``[held_contacts]`` of
       ``tech/slate.toml``, chosen from two recorded runs of ``make bench`` with every
       cell refused and every cell allowed (``doc/generator.rst``). Each build runs one
       placement search. In the rule-free run th23w2_1 stops at the cell limit after 36
       placements from 15 to 19 sites, none of which routes.
     - ``held_contact_setting_is_read_for_each_cell``,
       ``a_cell_without_a_held_contact_setting_fails_with_its_name`` and
       ``each_cell_of_a_run_takes_its_own_setting`` in ``gen/``, and
       ``test_within_work_limits`` and ``test_limit_one_step_either_side`` in
       ``tests/test_cases.py``.
   * - D2
     - A version picked at the edge of its row on the schematic fails after extraction.
       A centred th12_1 at 18 mV on the schematic reads about 24 mV drawn, because
       extraction added 6.2 and 11.3 mV to its two versions.
     - high
     - ``benches/search.py`` aims inside a guard band, at first the shift of each row's
       figure measured at commit f59bede, and draws and extracts its best sizing. A
       drawn miss turns the measured shift of every transition into a correction of the
       schematic figures, and the next aim keeps out of the prediction's own error. At
       most three drawn refinements are made, and a version that still misses keeps its
       row pending with the figure.
     - The ``sizing`` bench on extracted netlists in every run, the search records in
       ``doc/sizing.rst``, and ``test_shift_moves_the_schematic_onto_the_drawn`` and
       ``test_folds_only_after_a_drawn_miss`` in ``tests/test_sizing.py``.
   * - D3
     - NMOS between 0.655 and 0.835 um fits neither one finger (0.65 um) nor two of
       0.42 um, so a search that widens th22_1's output NMOS to 0.70 um gets a cell that
       the generator refuses.
     - medium
     - The search takes its finger limits from ``tech/slate.toml`` as the fold stage does
       and moves every width to the nearest drawable one, of one finger first and of two
       at most.
     - ``test_every_width_the_search_may_choose_folds``,
       ``test_widths_between_one_and_two_fingers`` and
       ``test_the_generator_folds_the_same`` (slategen draws 0.84 um of NMOS and 2.21 um
       of PMOS and refuses 0.70 um of NMOS).
   * - D4
     - The th23w2 swap patch removes lines of the 16-device netlist. Once th23w2_1 is
       resized or takes the 14-device form, the patch no longer applies, the fault's
       build fails, and ``faults`` counts no catch.
     - high
     - A change to a patched cell's schematic rewrites its patch in the same change.
       th23w2_1 kept its 16-device netlist in the sizing change, so the patch still
       applies, and both faults were proved again with ``signoff run --only faults``
       after th22_1 was redrawn.
     - ``signoff run --only faults`` on every change to a patched cell.
   * - D5
     - With every device open from 0.42 um up and no sizing of the 16-device th23w2_1
       within 20 mV, the centred search keeps folding and widening without end.
     - medium
     - No device goes past two fingers, every search is a fixed count of sweeps and of
       drawn refinements, and where none meets the row the least-error drawn sizing is
       kept and its row stays in ``signoff/pending``.
     - ``test_choice_when_none_meets_the_row``, ``test_folds_only_after_a_drawn_miss``
       and ``test_rows_left_unmet_are_pending`` in ``tests/test_sizing.py``.


Sixth round: the held-contact setting and the via spots
-------------------------------------------------------

The per-cell held-contact setting and the via spots of routing (commit 6466314) went to a
reviewer with no part in them, who read the code, ran the generator and its tests on a
copy, and planted breaks in the copy to see which test caught them. The block flow was
not part of that review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - A1
     - th33_1 was set to ``allowed``, although both settings draw it in 12 sites and
       ``refused`` spends 1.9 units against 15.2.
     - medium
     - Set to ``refused`` (commit 8cd5f86).
     - The runs with every cell refused and allowed in ``doc/generator.rst``.
   * - A2
     - With the placement search handed ``true`` in place of the cell's setting, every
       generator test still passed, because the tests read the setting's label or call
       the placement model directly.
     - low
     - A test draws th23_1 at its bound both ways.
     - ``the_setting_reaches_the_placement_search``.
   * - A3
     - A build from a hand placement printed that it ran no solve, and its record had no
       bound, which ``scripts/genstats.py`` refuses.
     - low
     - The hand-placement branch records its result with the bound and the setting.
     - ``a_series_node_shared_by_its_two_fingers_is_no_held_contact``.
   * - A4
     - The documents of commit 6466314 still held placeholders for the commit and the
       table of settings.
     - low
     - Filled in from the runs.
     - ``doc/generator.rst``, ``doc/template.rst``.
   * - A5
     - No test needs the clause that keeps the spots of two ports apart. With it removed,
       ``every_port_keeps_a_via_spot`` still passed. Two landings on neighbouring tracks
       are 0.11 apart, so the clause can bind.
     - low
     - None yet. No drawn cell needs the clause, and a case that does is still to be
       written.
     - nothing
   * - A6
     - An output's spots lie on the site edges, midway between the met2 tracks of the
       block, so the block router needs a met1 step to use one.
     - low
     - Written down in ``doc/generator.rst``. The block routes with no violation.
     - ``routed`` in every sign-off run.
   * - A7
     - The test's spot finder takes any li1 of the port, routed li1 included, while the
       rule takes fixed li1 only, so a rule that slipped onto routed li1 would pass.
     - low
     - None. A drawn cell does not keep its fixed and routed li1 apart. The finder still
       fails a cell whose port has lost every spot, which the test plants.
     - ``every_port_keeps_a_via_spot``.
   * - A8
     - A width that the via spots alone make unroutable fails without naming the spots,
       and a ``[held_contacts]`` entry for a cell that does not exist was accepted
       without a word.
     - low
     - CP-SAT's INFEASIBLE names no constraint, so the message stays. Every entry must
       now name a schematic of the project, and every schematic with devices must have
       an entry.
     - ``test_settings_name_the_schematics`` in ``tests/test_cases.py``.

Seventh round: the inverter and rails benches
---------------------------------------------

The decks ``inv_vtc.sp``, ``inv_delay.sp``, ``rails.sp`` and ``compare.sp``, the row
extraction in ``benches/extract.tcl``, the second sources in ``benches/crosscheck.py``
and the three fault patches went to a reviewer with no part in them before they were
committed. The reviewer read them with the runs that ``signoff sim`` had left and ran
ngspice on the extracted netlists. E7 was found by the first ``signoff run --only faults``
of the change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - The hand estimate of a lost tie's junction multiplied ``jsws`` by the whole
       extracted perimeter, but the kit's cards have ``permod = 1``, under which BSIM4
       takes the gate edge off first. Sweeping ``ps`` moved the simulated drop by
       -16.2 mV where the estimate moved -10.8 mV, and the estimate sat 2.5 % under the
       simulated 713 mV.
     - medium
     - The width comes off the perimeter under ``permod = 1``, and a ``jswgs`` term is
       added where a card has one. The estimate now lies within 0.2 % at tt and ss.
     - ``JunctionTest`` (``permod`` 1 and 0, a gate-edge term), ``SecondSourceTest``
   * - E2
     - A bound of 5 % on the junction lets a factor of 2 in current pass, because n Vt ln 2
       is about 24 mV, 3.3 % of the drop. Runs at 0.5 uA and 2 uA both held.
     - medium
     - The bound is 1 %, about a factor of 1.2 in current, and the junction is compared
       at tt and at ss, so the temperature scaling is tested 70 K from ``tnom``.
     - ``SecondSourceTest``
   * - E3
     - The energy window of ``compare.sp`` ended at 3.2 ns, 0.1 ns into the next rising
       input edge of a 3 ns period, and added 1.18 fJ to inv_1 and 0.85 fJ to the kit
       cell at tt.
     - medium
     - The input's period is 4 ns, so the window from 0 to 3.2 ns holds one rising and
       one falling edge with the circuit settled at both ends. inv_1's energy per
       transition reads 17.93 fJ in place of 18.52 fJ.
     - the compare bench in every run
   * - E4
     - At tt, t_pLH and t_pHL of inv_1 lie 2.4 % apart and the Liberty's rise and fall
       delays 7 % apart, both inside the 10 % bound, so a swapped delay edge failed by
       0.09 ps only.
     - low
     - A row holds the order of the two delays against the Liberty's, as one already
       did for the output slews.
     - ``SecondSourceTest``, ``BoundTest.test_order_both_ways``
   * - E5
     - The second source of the tie drop with the tie in place is 1 uA times the
       extracted 0 ohm short, which is 0, so a deck that read the wrong operating point
       and printed 0 would still pass it.
     - low
     - None in the second source. The deck itself is run on a lost tie in every
       sign-off by the two tie faults, which must read far over 100 mV, and its lost-tie
       figures (713.3 and 709.7 mV at tt) equal the second simulation's.
     - the faults check
   * - E6
     - The unit test of the junction estimate pinned the whole-perimeter error of E1 and
       checked the temperature only by its direction.
     - low
     - The test now expects the perimeter less the width, with ``permod = 0`` and
       gate-edge cases, and the ss point of the second sources checks the scaling
       against ngspice.
     - ``JunctionTest``, ``SecondSourceTest``
   * - E7
     - The PMOS-source fault's build failed, which counts as no catch, because our
       generator refuses the patched schematic twice: VPWR reaches no device, and VGND
       cannot reach the P diffusion, which the template ties to VPWR only.
     - high
     - Both refusals stay in the product. The fault's patch also drops the first one and
       draws the P contact down to the VGND rail on met1 in place of the second, as a
       generator that let the error through would, and its build runs ``cargo build``
       before ``make gds-inv_1``. The layout then extracts with the PMOS source on VGND.
     - ``signoff run --only faults``: caught by ``inv_rail_high`` at 0.117 of VDD (tt)
       and 0.063 (ss), with nothing printed after the rails

Eighth round: the hold bench
----------------------------

The hold bench, its tests, the planted lost hold device and ``doc/hold.rst`` (commit
7fd6715) went to a reviewer with no part in them, who read them with the runs that
``signoff sim`` and the faults check had left, and ran ngspice on the extracted netlists,
healthy and faulty, at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - H1
     - The operating point keeps the nodesets only while the first Newton solve
       converges. With gmin stepping forced (``.option noopiter``), the healthy th22_1
       read 1.0 of VDD in both runs held at 0 at tt, and three samples of the faulty
       th22_1 at ss stepped unasked. A nodeset on a missing node is only a warning.
     - medium
     - The bench refuses a log in which the solver stepped or ignored a nodeset, so such
       a run fails in place of giving a figure. No healthy deck stepped in about 200 runs.
     - ``LongHoldTest.test_stepping_is_refused``
   * - H2
     - ``doc/hold.rst`` said that the last state is held for 2 ns, where every end state
       is held for at least 4 ns.
     - low
     - The text now gives the deck's own timing.
     - ``doc/hold.rst``
   * - H3
     - The time at which the faulty output falls was quoted from a run outside the project
       (6.5 us), and other runs gave 7.2 us on the layout and 4.3 us on the schematic.
     - low
     - The long-hold test now measures the crossing of half of VDD on the schematic
       (4.3 us at ss) and bounds it, and the document quotes that.
     - ``LongHoldTest.test_lost_hold_device``
   * - H4
     - ``doc/hold.rst`` gave the held-at-0 operating point as 4e-7 of VDD, which holds at
       tt only (4.3e-6 at ss).
     - low
     - The text says below 1e-5 of VDD.
     - ``doc/hold.rst``
   * - H5
     - Two figures of the results table did not match a rerun in the fourth digit, and
       with steps of 20 ps the transient read a peak 3.6 % low.
     - low
     - Steps of at most 5 ps, which move the figures by under 0.5 % against 1 ps, and a
       table regenerated at commit 3dd13ee with fewer digits.
     - ``doc/hold.rst``
   * - H6
     - ``benches/hold.py --cells`` with no names crashed with a traceback.
     - low
     - An empty list is refused with a message.
     - ``DeckTest.test_command_refuses_without_its_run``

Ninth round: finger-true study and recorded placements
------------------------------------------------------

The plan's change for a study that simulates the drawn fingers, recorded placements for
slow searches, the per-cell hold benches and the rest of the first release went to two
reviewers with no part in it, who read it against the landed code and ran hold and
threshold decks on schematics at tt. F5 and F7 concern parts that later changes add.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - With th23w2_1 on a recorded placement, the swap fault's patch changes the
       schematic, whose digest then differs, so the fault's build fails and counts as no
       catch.
     - high
     - The patch carries th23w2_1's placement file, written by ``slategen --record`` on
       the swapped schematic.
     - ``RecordedPlacementTest.test_faults_on_a_recorded_cell_carry_its_placement``;
       ``signoff run --only faults`` on the build of commit 4ad91d8, where the swapped
       th23w2_1 is drawn from its placement (32 solves) and fails ``logic``
   * - F2
     - One hold bench for every hysteresis cell makes the lost-hold fault rerun every
       cell's 30 samples twice, past the 2-core budget once th23_1 and th33_1 join.
     - high
     - The locked limits give each cell its own bench, and ``signoff/slate.toml`` has
       ``hold_th22``, ``hold_th23w2`` and ``hold_th33``, so the fault reruns th22_1 alone.
       The bench has one instance per longest move sequence (commit b181488), with every
       state held as long as before. That saves no time: the deck is half again as long,
       and a sample of th33_1 costs 15.2 s of CPU against 15.6 s (``doc/hold.rst``)
     - the faults check of ``.ci/run`` at commit 4ad91d8 (6 of 6 caught, 211 s on two
       cores against 512 s before); the comparison and cost runs of ``doc/hold.rst``;
       2-core ``.ci/run`` in ``doc/budget.rst``
   * - F3
     - A digest of the whole template makes every placement stale on any edit of it, and
       one without the placement code misses a model change.
     - medium
     - The digests cover exactly what placement reads, a changed input is named, and the
       search's solve records reach ``build/gen/NAME.json``.
     - ``a_changed_digested_input_fails_by_name``, ``an_undigested_section_does_not_count``
       and ``a_missing_or_garbled_digest_fails`` (``gen/tests/generator.rs``);
       ``RecordedPlacementTest``
   * - F4
     - A slow cell drawn five times a CI run (``make lib``, two rebuild drawings, the
       views test, the swap fault) adds its search time five times.
     - medium
     - ``slategen`` uses a ``NAME.place`` beside the schematic in every drawing, and the
       rebuild and views tests reuse ``make lib``'s build.
     - ``RecordedPlacementTest.test_builds_use_their_placement_and_keep_its_search``;
       2-core ``.ci/run`` in ``doc/budget.rst``
   * - F5
     - inv_2 and buf_2 could shrink to inv_1's widths, because their rows equal inv_1's.
     - medium
     - A drive floor: the output devices keep inv_1's widths times the drive, 0.84 and
       2.14 um for inv_2 and buf_2.
     - ``SearchTest.test_every_drive_2_version_keeps_the_floor`` and
       ``test_a_device_under_the_floor_is_found`` (``tests/test_sizing.py``)
   * - F6
     - 1.615 um folds into 0.810 + 0.805 um, and a schematic that listed fingers as
       devices would hide from the generator which fingers form one device.
     - medium
     - ``slategen`` writes its fold stage's netlist (``--fold``), and the sizing bench on
       schematics and the search simulate it. The schematics keep one line per device.
     - ``tests/test_fold.py``
   * - F7
     - A four-input cell's hold bench at 30 samples is over an hour on two cores.
     - medium
     - The next release waits for a measured cost that fits.
     - not built yet


The reviewers also found two faults without a failing case in the changed plan. Both were
fixed with inv_2.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F8
     - No second source covers the inverter's noise margins, so NM_H and NM_L swapped
       would pass.
     - low
     - ``benches/crosscheck.py`` sets inv_vtc's NM_H and NM_L against the sizing bench's
       ramps of inv_1 within 5 mV, and the two margins lie 38.8 mV apart
       (``doc/benches.rst``).
     - ``SecondSourceTest`` and the margin cases of ``tests/test_benches.py``
   * - F9
     - ``doc/benches.rst`` called the gain a share of VDD.
     - low
     - The gain is given as a ratio of voltages, there and in ``benches/inv_vtc.sp``.
     - ``doc/benches.rst`` as of commit d356fb8
