Time budget
===========

CI must end within 60 minutes on two cores. ``signoff`` spreads its tools over every
core it finds, while the generator and the tests run one process at a time, so each
figure is taken twice: with all cores of the development machine (8) and pinned to two
with ``taskset -c 0,1``. The first rows were taken at the sizes of the sizing study,
with six library cells (inv_1, tap_1, conb_1, th12_1, th22_1, th23w2_1), four study
cells, the two generator cases, the sizing bench, one fault (poly_contact) and no block
or Liberty yet. Later rows add the characterisation at tt and ss, the second fault
(th23w2_swap) and the routed block with fill_1 and fill_2.

.. list-table::
   :header-rows: 1

   * - step
     - 8 cores
     - 2 cores (``taskset -c 0,1``)
     - run
   * - ``make lib study`` from an empty build of the cells: library and study cells drawn
       one at a time, LEF written and study cells extracted
     - 181 s
     - 176 s
     - one run each in the development checkout at commit f59bede. th23w2_1 and
       study_th23w2_1_centred take 61 s and 65 s of it, at 20 sites each
   * - ``signoff run signoff/slate.toml``, whole
     - 167 s
     - 216 s
     - one run each at commit f59bede, after ``make lib study``
   * - the spec check within it (the sizing bench, 8 ngspice runs)
     - 123 s
     - 163 s
     - the same runs
   * - the faults check within it (a rebuild of the generator and a redraw of th22_1)
     - 42 s
     - 51 s
     - the same runs
   * - ``.ci/run`` on a clean clone, empty HOME
     - 742 s
     - 883 s
     - one run each at commit abde886, which includes creating the virtual environment,
       fetching the crates, building and testing the generator, the Python tests (two
       builds of the library and the generator cases among them), ``make study`` and the
       whole sign-off
   * - ``char/characterise.py``, all six cells at tt and ss (12 ngspice processes, one
       thread each, in a pool as wide as the cores)
     - 137 s
     - 287 s
     - one run each on the build of commit 1c56ecc. The processes spend 446 s of CPU,
       th23w2_1 (392 switching and 154 quiet transient runs a corner) the most. Before
       the quiet input edges came in (commit 2081119) it took 109 s and 195 s
   * - ``.ci/run`` on a clean clone, empty HOME, with the characterisation
     - 972 s
     - 1283 s
     - one run at commit 2081119 on 8 cores and one at commit 0d70663 under
       ``taskset -c 0,1``, both green. Of the 2-core run, the Python tests take 424 s,
       the arcs check 131 s, logic 101 s and the faults 88 s
   * - ``make block``: the OpenROAD flow on ncl_add4 and the master list, with the
       platform already written
     - 95 s
     - 136 s
     - one run each at commit d691792
   * - ``.ci/run`` on a clean clone, empty HOME, with th22_1 in 11 sites, the via spots
       of routing and the block's 2 um core margin
     - 1629 s
     - 2001 s
     - one run at commit 1021dc0 on 8 cores, while another checkout ran three generator
       tests for about a minute, and one at commit f43bd31 under ``taskset -c 0,1``,
       both green. Of the 2-core run, the Python tests take 713 s and drawing
       study_th23w2_1_centred 364 s, because its first placement at 20 sites must be
       proved not to route with the via spots (``doc/generator.rst``)
   * - ``.ci/run`` on a clean clone, empty HOME, after the sizing search: th12_1 in 8 sites,
       th22_1 in 10 and the study cells of both redrawn
     - 1278 s
     -
     - one run at commit fe8cafc on 8 cores, green, while nothing else ran. The Python
       tests take 458 s, the faults check 105 s and drawing study_th23w2_1_centred
       278 s. The 2-core time was not measured for this change
   * - ``.ci/run`` on a clean clone, empty HOME, with the inverter, rails and compare
       benches, their second sources and five faults
     - 1557 s on 6 cores
     - 1783 s
     - one run each at commit ff39b88, both green, started together so that the 6-core
       run (``taskset -c 2-7``) and the 2-core run (``taskset -c 0,1``) shared the
       machine. Of the 2-core run, the Python tests take 639 s, drawing
       study_th23w2_1_centred 331 s, the spec check 136 s and the faults check 151 s.
       The 8-core time was not measured alone for this change
   * - ``.ci/run`` on a clean clone, empty HOME, with the hold bench (30 samples of two
       cells) and six faults
     - 1619 s
     -
     - one run at commit 7fd6715 on 8 cores, green, while ``signoff sim`` runs of the
       hold bench and the ngspice runs of a review shared the machine. The Python tests
       take 628 s, the spec check 113 s and the faults check 201 s. Commit 3dd13ee then
       cut the hold transient's steps from 20 ps to 5 ps, after which ``signoff sim`` of
       the hold bench at tt (30 samples of both cells) takes 61 s on 8 cores and 409 s of
       CPU, against 33 s before. The 2-core time was not measured for this change
   * - ``.ci/run`` on a clean clone, empty HOME, with the hold bench at 5 ps steps
     - 1694 s on 6 cores
     - 2146 s
     - one run each at commit 11fa504, both green, started together on the 8-core
       machine (``taskset -c 2-7`` and ``taskset -c 0,1``). Of the 2-core run, the
       Python tests take 570 s, the spec check 328 s and the faults check 512 s, which
       runs the hold bench's 30 samples on a clean and a faulty copy
   * - ``.ci/run`` on a clean clone, empty HOME, with the sizing study on the fold
       stage's netlists, th23w2_1 drawn from its recorded placement, the 14-device
       centred study cell of th23w2_1 and one hold bench per cell
     - 1242 s on 6 cores
     - 1829 s
     - one run each at commit 4ad91d8, both green, started together on the 8-core
       machine (``taskset -c 2-7`` and ``taskset -c 0,1``). Of the 2-core run, the
       Python tests take 571 s, the spec check 436 s and the faults check 211 s, which
       now reruns th22_1's hold deck alone. The rebuild and views tests reuse the
       library of ``make lib``, th23w2_1 draws in 25.4 s from its placement against
       76.1 s for its search, and the centred study cell of th23w2_1 draws in 15.6 s
       against 417.8 s for the 16-device sizing that it replaces (``doc/generator.rst``)
   * - ``.ci/run`` on a clean clone, empty HOME, with folded devices placed side by side
       first, th23w2_1 in 18 sites from its recorded placement, the folded 14-device
       centred study cell drawn afresh and the folded generator cases
     - 1088 s on 6 cores
     - 1577 s
     - one run each at commit 5a7a738, both green, started together on the 8-core
       machine (``taskset -c 2-7`` and ``taskset -c 0,1``). Of the 2-core run, the
       Python tests take 478 s, the spec check 367 s and the faults check 183 s. The
       three folded cases that the generator does not draw are listed misses and are not
       drawn in CI, since each would spend its whole work limit (``tests/test_cases.py``)
   * - ``.ci/run`` on a clean clone, empty HOME, with inv_2, buf_2 and th33_1 in the
       library, their study cells (study_th33_1_centred from its recorded placement),
       their characterisation at tt and ss, ``hold_th33`` at 30 samples, the merged hold
       bench, the noise-margin second source and ncl_add4 with the new cells
     -
     - 1967 s
     - one run at commit c887fb4 under ``taskset -c 0,1``, green, while a
       ``make bench`` run used core 7. The Python tests take 491 s, the spec check 631 s
       (``hold_th33`` and the sizing bench's three new cells), the arcs check 190 s, the
       logic check 116 s and the faults check 153 s. That leaves 1033 s to 50 minutes
       for th23_1 with its study cell, characterisation and hold rows, ref_hs_maj3_1 and
       the full block. The 8-core time was not measured for this change

Before the study, ``.ci/run`` took 326 s on 8 cores and 371 s on 2 (commits 5c585ff and
4b5ef0e). The generator runs one process at a time, so its time hardly changes with the
cores, while the sizing bench and signoff's own tools spread over them. The
generator's own figures per cell are in ``doc/generator.rst``. The budget is measured
again whenever a part lands that moves it.
