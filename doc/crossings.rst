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

Every figure below comes from one run of ``make crossings`` at commit 11a1fab, whose read path is that of commit 48dad53 (1.0 um restoring PMOS in the port inverters). Penalty, access and strike run on the extracted read path; the offset figures are 20 fixed-seed samples of the schematic sense amplifiers and DICE, since the offset bench draws no layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1p08V_m40C
     - ff_1p08V_125C
     - ss_1p08V_125C_bcs
     - ff_1p32V_m40C_wcs
     - Limit
   * - hardening_penalty (ps)
     - 185.0
     - 127.2
     - 195.0
     - 76.8
     - 200
   * - access tck_q_ns (ns)
     - 3.31
     - 2.81
     - 3.29
     - 2.53
     - 4.0 (a row at ss only)
   * - strike upsets at 100 fC
     - 0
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
     - 19
     - 36
     - 14
     - none
   * - q_margin_due_mv
     - 513
     - 537
     - 514
     - 659
     - none
   * - dice_commit_margin_ps
     - -264
     - 358
     - 144
     - 143
     - none
   * - offset_sa_a (mV sigma)
     - 11.4
     - 12.9
     - 12.1
     - 12.9
     - 15
   * - offset_sa_b (mV sigma)
     - 7.1
     - 7.8
     - 7.5
     - 8.0
     - 15

Every block worked at every crossing, and every row is met there. The access bench completed at fast, 1.08 V, 125 C, where the first cut had stopped (failure note on node clk). The highest penalty, 195.0 ps, is at ss with bcs passives. In the penalty runs of the read path of commit ef0ac65 at ss, the bcs passives took 25 ps from SAE-to-Q of the reference and 14 ps from that of the read path on the rising read, so the penalty grows where the wiring is lighter.

At ss_1p08V_m40C the DICE committed 264 ps after SAE fell when a sense-amplifier output was struck at its 90% point (dice_commit_margin_ps is negative), and the word was still right when due. That figure is printed, not a row.

One row was missed in the earlier run of ``make crossings`` (commit a72f5b3) and is now met. At ss_1p08V_m40C a 100 fC strike on the DICE port node atb, during the read that lowers Q, left N1 and N3 near VDD/2 when the read was due, a stale word by the strike row's rule, although Q crossed once and on time. A sweep of the strike time on atb and btb at that corner (commit a0b5878, 164 strikes) found 13 upsets in a window of about 250 ps after Q starts to fall, and the same sweep at ss_1p08V_125C found none. The struck node turns on the 6 um port pull-up for as long as it stays low, and at -40 C its 0.6 um restoring PMOS took longer than the rest of the SAE pulse to bring it back, so the port wrote against itself and the DICE was left between its states. The restoring PMOS is now 1.0 um (attempts in doc/failures.rst), the sweep at that corner finds no upset, and the case is kept as the row strike_ports_cold of signoff/vouchram.toml: the sweep of atb and btb on the locked corner ss_1p08V_125C at -40 C, which has the crossing's passives.

Sense margin
------------

The data-line differential at SAE for a read after a read of opposite data, which the readback bench prints as sa_diff_mv, over the offset sigma of the worse sense amplifier (offset_sa_a, 11.3 mV with the locked 50 seeds) gives the sense margin at ss_1p08V_125C. The figure is in the README with the run that made it.

Mismatch
--------

``make mismatch`` runs the penalty with 20 fixed-seed mismatch samples at tt and ss, and the strike bench at 100 fC with 10 fixed-seed samples at tt and 10 at ss, through ``bench/mismatch.toml``. The tools allowed the strike bench at ss, so both corners were run. Every figure below comes from one run of ``make mismatch`` at commit 11a1fab on the extracted read path (the read path of commit 48dad53).

Penalty: every sample met the 200 ps limit. The worst sample at ss leaves 5.7 ps, 1.1 sigma of the spread; the read path before the port inverters were widened (commit 9642393) gave 192.3 ps there.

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
     - 112.1 ps
     - 117.7 ps
     - 3.2 ps
     - 122.9 ps (sample 6)
   * - ss_1p08V_125C
     - 20
     - 177.7 ps
     - 186.2 ps
     - 5.2 ps
     - 194.3 ps (sample 6)

Strike at 100 fC: no sample had an upset, in 296 strikes a sample. The other figures that the strike bench prints spread as follows (least to greatest over the ten samples).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_125C
   * - upsets
     - 0 in every sample
     - 0 in every sample
   * - strike_delay_ps
     - 36.1 to 39.1
     - 520.3 to 541.9
   * - hold_strike_delay_ps
     - 21.9 to 23.5
     - 35.2 to 37.7
   * - q_margin_due_mv
     - 597.0 to 597.5
     - 504.8 to 509.0
   * - dice_commit_margin_ps
     - 171.0 to 205.3
     - 119.5 to 199.2

A first run of the strike mismatch, ten samples at tt and ten at ss on the read path of commit ef0ac65 with the 0.6 um port inverters, also gave no upset.

Strike mismatch at sf
---------------------

``make mismatch`` now also runs the strike bench with 10 fixed-seed samples at sf_1p08V_m40C, the corner where the DICE commits least ahead of the SAE fall. It was run once for that corner alone (``signoff sim -j 3 bench/mismatch.toml strike --samples 10 --corner sf_1p08V_m40C --at qstrike=1e-13``) at commit 68f755d, with the compact read path extracted, the flow's final netlist of ctrl and the trapezoidal rule. The nominal run and eight samples gave no upset in 328 strikes each. In samples 3 and 9 one or two strike runs stopped with "timestep too small" at the CLK node, so signoff voided those two samples and gave the row no figure; they were not run again with another method. Over the eight samples that ran, strike_delay_ps spread from 68.9 to 232.4, hold_strike_delay_ps from 31.4 to 37.1, q_margin_due_mv from 534.3 to 534.8 and dice_commit_margin_ps from 230.4 to 294.0. The tt and ss samples were not run again on this read path.
