Crossed corners
===============

The sign-off judges Jurvo at its three locked corners (tt, ss at 1.62 V and
-40 C with high R and C, ff at 1.98 V and 85 C with low R and C). The crossed
corners below pull those conditions apart, so that a block that depends on
one device type, on the supply or on the passives alone shows it. They run
outside CI with ``make crossed``, which runs each block's shortest benches
once at each crossing through ``benches/crossed.toml`` and writes
``build/crossed/table.md``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - R and C
     - Benches
   * - ff_lowv
     - ff
     - 1.62 V
     - 85 C
     - low
     - residue_step, residue_loop, residue_start, vcm_step, dac_settle,
       sample_error, powerdown, wakeup
   * - ss_highv
     - ss
     - 1.98 V
     - -40 C
     - high
     - as ff_lowv
   * - ss_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
     - as ff_lowv, without powerdown
   * - ff_highrc
     - ff
     - 1.98 V
     - 85 C
     - high
     - as ff_lowv
   * - sf_cold, fs_cold
     - sf, fs
     - 1.62 V
     - -40 C
     - typical
     - residue_step, residue_loop, residue_start, dac_settle (the ring
       amplifier and the comparator in a stage-1 search)
   * - sf_hot, fs_hot
     - sf, fs
     - 1.98 V
     - 85 C
     - typical
     - as sf_cold

The whole converter (wakeup) covers cdac2, the second comparator and the
logic, and dac_settle covers the bootstrap switches, cdac1, the comparator,
the ready cell and the sartimer in a full stage-1 search.

Results
-------

The figures below were made by ``make crossed`` on commit 4de3962, started
at 07:37 UTC on 2026-12-20. The residue stage is the extracted layout and
every other block is its schematic. residue_startup at ff_lowv, ss_highv and
ss_lowrc ran with a 0.1 ns maximum step, which reads late (see
``failures.rst``); the later crossings ran with the bench's 0.05 ns step.
Rows that miss are in bold.

