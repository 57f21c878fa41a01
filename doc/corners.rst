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

The figures below were made by ``benches/crossed.tcl`` (``make crossed``) on
the circuits of commit 7d3af9e, started at about 19:50 UTC on 2026-12-20.
ff_lowv ran first, with every bench. The run was then stopped and the other
crossings ran without wakeup, to save about 45 core-minutes, from a copy of
the script with wakeup left out of their lists. fs_hot ran last, at
21:17 UTC, on the same netlists. The conversion logic was rebuilt from the RTL of
commit 7b0b5b0 (clock-gated decision registers, with the same cycle
behaviour) while ss_highv ran, so the crossings after ff_lowv use that logic.
The residue stage is the extracted layout and every other block is its
schematic. Rows that miss are in bold. The wake-up rows at ss_highv,
ss_lowrc and ff_highrc were last run in the crossed run of commit 4de3962,
where they gave 378 to 379 ns and 0 LSB.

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
     - 22.9
     - 27.3
     - **43.3**
     - 22.8
     - **43.4**
     - **30.3**
     - 25.4
     - 23.8
   * - residue_stability (at most 0.8 mV)
     - 0.068
     - 0.031
     - 0.040
     - 0.051
     - 0.054
     - 0.043
     - 0.051
     - 0.076
   * - residue_startup (at most 20 ns)
     - 5.09
     - 4.53
     - 6.77
     - 4.16
     - 6.33
     - 7.66
     - 4.41
     - 4.38
   * - wakeup_time (at most 1000 ns)
     - 379
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - wakeup_error (at most 2 LSB)
     - 0
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - wakeup_after_search_time (at most 1000 ns)
     - 391
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - wakeup_after_search_error (at most 2 LSB)
     - 0
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - powerdown_current (at most 2 uA)
     - 0.639
     - 0.00825
     - 
     - 0.844
     - 
     - 
     - 
     - 
   * - vcm_step_settled (at most 1 mV)
     - 0.531
     - 0.413
     - **2.71**
     - 0.299
     - 
     - 
     - 
     - 
   * - vcm_step_sign (-1 to -0.75)
     - -0.821
     - -0.847
     - -0.825
     - -0.846
     - 
     - 
     - 
     - 
   * - dac_settle_movement (at most 1 mV)
     - **1.66**
     - 0.209
     - **2.29**
     - 0.43
     - **1.16**
     - **1.39**
     - 0.248
     - 0.277
   * - sample_error_step (at most 0.78 mV)
     - 0.018
     - 0.0024
     - 0.021
     - 0.00023
     - 
     - 
     - 
     - 

What failed
-----------

dac_settle_movement misses its 1 mV limit at four crossings: 2.29 mV at ss
with low R and C, 1.66 mV at ff and 1.62 V, 1.39 mV at fs and -40 C and
1.16 mV at sf and -40 C. Earlier scratch runs traced ff at 1.62 V to the
netlist's logic delay, which follows the supply alone (0.6 ns below 1.7 V).
At sf the miss is at the first clock of each search. The residue stage's
first-stage output, pulled down by the VCM step while the stage is still
enabled, returns to VDD through its hold PMOS, slowly with slow PMOS at
-40 C, and lifts one top plate through C_AZ while the clock comes. At fs the
miss is at the fifth clock, where the 2-unit group's 0.5 um VREFN switch
leaves its bottom plate short. The 23.9 mV that the run of commit 4de3962
gave at sf came from decisions that slowed down through each search and were
forced by the guard; they are gone since the residue stage's hold PMOS grew
and the DAC units carry their edge fringe. A branch that delayed the first
clock by 1 ns and widened the small VREFN switches met sf and fs, but it
made every ss search 1.05 ns longer and was not kept (see Design failures).

vcm_step_settled misses at ss with low R and C (2.71 mV, 4.09 mV in the
run of 4de3962), and residue_settling misses at ss with low R and C
(43.3 ns), at sf and -40 C (43.4 ns) and at fs and -40 C (30.3 ns), as it
does at the locked ss corner.

None of these blocks was mended in this run. Each miss stands in
``signoff/pending`` under a project key (crossed_dac_settle, crossed_vcm_step
and crossed_residue_settling). Every other row held at every crossing that
ran it, including the ring amplifier's stability and start-up at sf and fs,
hot and cold, and the power-down current at ff with high R and C (0.84 uA).
