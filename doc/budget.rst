Time budget
===========

CI must end within 60 minutes on two cores. ``signoff`` spreads its tools over every
core it finds, while the generator and the tests run one process at a time, so each
figure is taken twice: with all cores of the development machine (8) and pinned to two
with ``taskset -c 0,1``. The figures below were taken on 2026-12-20 with six library
cells (inv_1, tap_1, conb_1, th12_1, th22_1, th23w2_1), the two generator cases, one
fault (poly_contact) and no block, Liberty or benches yet.

.. list-table::
   :header-rows: 1

   * - step
     - 8 cores
     - 2 cores (``taskset -c 0,1``)
     - run
   * - ``signoff run signoff/slate.toml``, whole
     - 45 s
     - 72 s
     - one run each in the development checkout at commit 5c585ff, after ``make``
   * - the faults check within it (a rebuild of the generator and a redraw of th22_1)
     - 29 s
     - 46 s
     - the same runs
   * - ``.ci/run`` on a clean clone, empty HOME
     - 326 s
     - 371 s
     - one run each at commits 5c585ff (8 cores) and 4b5ef0e (2 cores), which differ in
       documents only. Each includes creating the virtual environment,
       fetching the crates, building and testing the generator (the generator cases and
       two builds of the library among the tests), and the whole sign-off

The two-core figure is close to the eight-core one because most of the time goes to
solver runs with one worker each. The generator's own figures per cell are in
``doc/generator.rst``. The budget is measured again whenever a part lands that moves it:
the sizing study, the characterisation at two corners, and the block flow.
