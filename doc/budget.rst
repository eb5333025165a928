Time budget
===========

CI must end within 60 minutes on two cores. ``signoff`` spreads its tools over every
core it finds, so its time is measured twice: with all cores of the development
machine (8) and pinned to two with ``taskset -c 0,1``. The figures below were taken on
2026-12-19 at commit bf720c4 with the library of three cells (inv_1, tap_1, conb_1) and
no block, Liberty or benches yet.

.. list-table::
   :header-rows: 1

   * - step
     - 8 cores
     - 2 cores (``taskset -c 0,1``)
     - run
   * - ``signoff run signoff/slate.toml``, whole
     - 10.8 s and 11.7 s
     - 14.1 s and 14.3 s
     - two runs each in the development checkout, after ``make``
   * - ``.ci/run`` on a clean clone, empty HOME
     - 142 s
     - 178 s
     - one run each, which includes creating the virtual environment, fetching the
       crates, building and testing the generator, and the whole sign-off

The generator's own figures per cell are in ``doc/generator.rst``. The budget is
measured again whenever a part lands that moves it: the hysteresis cells, the
characterisation at two corners, and the block flow.
