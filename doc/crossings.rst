Crossings and mismatch
======================

Crossings
---------

The block benches were run once at the corners that the specification's ranges allow past the five locked ones: slow and cold, fast and hot at low supply, and the passives against the transistors. ``make crossings`` runs them through ``bench/crossings.toml``, which adds the four corners below to the configuration of the macro, so the read path is the extracted one and the rest of each bench is schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - Resistors and capacitors
   * - ss_1p08V_m40C
     - ss, 1.08 V, -40 C
     - wcs
   * - ff_1p08V_125C
     - ff, 1.08 V, 125 C
     - bcs
   * - ss_1p08V_125C_bcs
     - ss, 1.08 V, 125 C
     - bcs
   * - ff_1p32V_m40C_wcs
     - ff, 1.32 V, -40 C
     - wcs

The penalty and access figures come from the run of ``make crossings`` at commit a72f5b3, and the strike figures from the same run at 100 fC, before the OE inverters were widened (commit a0b5878). The offset figures are 20 fixed-seed samples of the schematic sense amplifiers and DICE (the offset bench draws no layout) from ``make crossings`` at commit 620202c.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1p08V_m40C
     - ff_1p08V_125C
     - ss_1p08V_125C_bcs
     - ff_1p32V_m40C_wcs
     - Limit
   * - hardening_penalty (ps)
     - 189.2
     - 124.6
     - 190.7
     - 75.1
     - 200
   * - access tck_q_ns (ns)
     - 3.31
     - 2.81
     - 3.29
     - 2.53
     - 4.0 (a row at ss only)
   * - strike upsets at 100 fC
     - 1
     - 0
     - 0
     - 0
     - 0
   * - strike_delay_ps
     - 569
     - 37
     - 532
     - 19
     - none
   * - hold_strike_delay_ps
     - 42
     - 18
     - 36
     - 14
     - none
   * - q_margin_due_mv
     - 237
     - 537
     - 259
     - 659
     - none
   * - offset_sa_a (mV sigma)
     - 11.3
     - 12.9
     - 12.0
     - 12.9
     - 15
   * - offset_sa_b (mV sigma)
     - 7.1
     - 7.8
     - 7.5
     - 8.0
     - 15

Every block worked at every crossing. The access bench completed at fast, 1.08 V, 125 C, where the first cut had stopped (failure note on node clk).

One row is missed. At ss_1p08V_m40C a 100 fC strike on the DICE port node atb, during the read that lowers Q, left N1 and N3 near VDD/2 when the read was due, which the bench counts as a stale word, although Q crossed once and on time. A sweep of the strike time on atb and btb at that corner (commit a0b5878, 164 strikes) found 13 upsets in a window of about 250 ps after Q starts to fall, and the same sweep at ss_1p08V_125C found none (doc/strike_sweep.rst). The struck node turns on the 6 um port pull-up for as long as it stays low, and at -40 C its 0.6 um restoring PMOS takes longer than the rest of the SAE pulse to bring it back, so port A writes against port B and the DICE is left between its states. A 1.5 um restoring PMOS brought the extracted penalty at ss to 189 ps, which leaves too little room at the crossing ss_1p08V_125C_bcs (191 ps with 0.6 um), so the case stands in signoff/pending as crossing-strike-ss-cold.

Sense margin
------------

The data-line differential at SAE for a read after a read of opposite data, which the readback bench prints as sa_diff_mv, over the offset sigma of the worse sense amplifier (offset_sa_a, 11.3 mV with the locked 50 seeds) gives the sense margin at ss_1p08V_125C. The figure is in the README with the run that made it.

Mismatch
--------

``make mismatch`` runs the penalty with 20 fixed-seed mismatch samples at tt and ss and the strike bench at 100 fC with 10 samples at tt, through ``bench/mismatch.toml``.

The penalty run was made at commit 9642393 on the extracted read path. Every sample met the 200 ps limit, but the worst sample at ss leaves only 8 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Least
     - Mean
     - Sigma
     - Worst (sample)
   * - tt_1p20V_27C
     - 20
     - 109.6 ps
     - 117.1 ps
     - 3.4 ps
     - 124.5 ps
   * - ss_1p08V_125C
     - 20
     - 174.5 ps
     - 183.4 ps
     - 4.8 ps
     - 192.3 ps (sample 2)

The mismatch run of the strike bench (10 samples at tt) was not run. One strike run of the extracted read path takes about 10 minutes at one corner, and the ten samples did not fit in the time left beside the CI run, so no figure of strike with mismatch exists yet, at tt or at ss.
