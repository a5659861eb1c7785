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

The penalty and access figures come from the run of ``make crossings`` at commit a72f5b3, and the strike figures from the same run at 100 fC, before the OE inverters were widened (commit a0b5878). The offset figures are 20 fixed-seed samples of the schematic sense amplifiers at commit 62a893b, before their estimated wire loads were removed.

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
     - 11.2
     - 12.9
     - 11.9
     - 12.8
     - 15
   * - offset_sa_b (mV sigma)
     - 6.9
     - 7.8
     - 7.4
     - 7.9
     - 15

Every block worked at every crossing. The access bench completed at fast, 1.08 V, 125 C, where the first cut had stopped (failure note on node clk).

One row is missed. At ss_1p08V_m40C a 100 fC strike on the DICE port node atb, during the read that lowers Q, left N1 and N3 near VDD/2 when the read was due, which the bench counts as a stale word, although Q crossed once and on time. A sweep of the strike time on atb and btb at that corner (commit a0b5878) found the same in a window of about 250 ps after Q starts to fall, and no upset on either node at ss_1p08V_125C. The struck node turns on the 6 um port pull-up for as long as it stays low, and at -40 C its 0.6 um restoring PMOS takes longer than the rest of the SAE pulse to bring it back, so port A writes against port B and the DICE is left between its states. A 1.5 um restoring PMOS brought the extracted penalty at ss to 189 ps, which leaves too little room at the crossing ss_1p08V_125C_bcs (191 ps with 0.6 um), so the case stands in signoff/pending as crossing-strike-ss-cold.

Sense margin
------------

The data-line differential at SAE for a read after a read of opposite data, which the readback bench prints as sa_diff_mv, over the offset sigma of the worse sense amplifier (offset_sa_a, 11.3 mV with the locked 50 seeds) gives the sense margin at ss_1p08V_125C. The figure is in the README with the run that made it.

Mismatch
--------

``make mismatch`` runs the penalty with 20 fixed-seed mismatch samples at tt and ss and the strike bench at 100 fC with 10 samples at tt, through ``bench/mismatch.toml``.
