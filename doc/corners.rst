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
at about 07:38 UTC on 2026-12-20. The residue stage is the extracted layout and
every other block is its schematic. residue_startup at ff_lowv, ss_highv and
ss_lowrc ran with a 0.1 ns maximum step, which reads late (see
``failures.rst``); the later crossings ran with the bench's 0.05 ns step.
Rows that miss are in bold.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ff_lowv
     - ss_highv
     - ss_lowrc
     - ff_highrc
     - sf_cold
     - fs_cold
     - sf_hot
     - fs_hot
   * - residue_settling (at most 30 ns)
     - 20.3
     - 27.1
     - **43.6**
     - 21.1
     - **43.2**
     - 26.7
     - 25.2
     - 21.7
   * - residue_stability (at most 0.8 mV)
     - 0.070
     - 0.032
     - 0.087
     - 0.051
     - 0.052
     - 0.044
     - 0.052
     - 0.077
   * - residue_startup (at most 20 ns)
     - 5.04
     - 4.32
     - 6.75
     - 4.20
     - 6.29
     - 7.55
     - 4.51
     - 4.30
   * - wakeup_time (at most 1000 ns)
     - 379
     - 378
     - 379
     - 378
     - 
     - 
     - 
     - 
   * - wakeup_error (at most 2 LSB)
     - 0
     - 0
     - 0
     - 0
     - 
     - 
     - 
     - 
   * - powerdown_current (at most 2 uA)
     - 0.633
     - 0.019
     - 
     - 0.855
     - 
     - 
     - 
     - 
   * - vcm_step_settled (at most 1 mV)
     - 0.548
     - 0.421
     - **4.09**
     - 0.316
     - 
     - 
     - 
     - 
   * - vcm_step_sign (-1 to -0.75 )
     - -0.815
     - -0.843
     - -0.818
     - -0.842
     - 
     - 
     - 
     - 
   * - dac_settle_movement (at most 1 mV)
     - **1.58**
     - 0.180
     - **2.08**
     - 0.206
     - **23.9**
     - **1.39**
     - 0.244
     - 0.300
   * - sample_error_step (at most 0.78 mV)
     - 0.018
     - 0.0025
     - 0.00095
     - 0.0034
     - 
     - 
     - 
     - 

What failed
-----------

dac_settle_movement misses its 1 mV limit at four crossings: 23.9 mV at sf
and -40 C, 2.08 mV at ss with low R and C, 1.58 mV at ff and 1.62 V, and
1.39 mV at fs and -40 C. Earlier scratch runs traced ff at 1.62 V to the
netlist's logic delay, which follows the supply alone (0.6 ns below 1.7 V),
and fs to reference switches that the RC settle delay does not track. The sf
miss is not analysed yet.

vcm_step_settled misses at ss with low R and C (4.09 mV), and residue_settling
misses at ss with low R and C (43.6 ns) and at sf and -40 C (43.2 ns), as it
does at the locked ss corner.

None of these blocks was mended in this run. Each miss stands in
``signoff/pending`` under a project key (crossed_dac_settle, crossed_vcm_step
and crossed_residue_settling). Every other row held at every crossing,
including the ring amplifier's stability and start-up at sf and fs, hot and
cold, and the power-down current at ff with high R and C (0.86 uA).
