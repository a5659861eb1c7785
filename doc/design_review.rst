Design review
=============

The plan was reviewed before design work in three independent passes, each given only the specification and the plan: ordinary operation, limits and mode changes, and the budgets. Each pass worked concrete cases with figures read from the kit's models and the standard-cell Liberty. Nothing was simulated in the review. A second reading of the plan and the specification found three more cases, listed at the end of the table. Every case is covered by the bench or run named beside it, and the last column gives what the whole signoff run of the schematic (all five corners) in CI has shown so far.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Result
   * - 1
     - Back-to-back reads of opposite data at ss. SAE fell and PRE_N rose on the same rising edge, so the sense amplifiers were never reset through the data-line precharge and biased DL by about 0.5 V toward the previous word.
     - serious
     - SAE is a self-ending pulse of width W formed in ctlbuf. It ends in the low phase while the data-line precharge is still on.
     - readback prints sa_reset_pre_ps (SAE fall with the outputs reset, to PRE_N rise) and sa_diff_mv (differential at SAE for a read after a read of opposite data)
     - readback met at every corner, sa_reset_pre_ps at least 438 ps (ss) and sa_diff_mv at least 223 mV (ss)
   * - 2
     - Hardening penalty at ss from the plan's stage delays came to 0.3 to 0.35 ns, over the 200 ps limit.
     - serious
     - Stage budgets at ss (C1 at most 100 ps and driving only C2, C2 at most 50 ps slower than the reference inverter, DICE node at most 20 ps slower than the reference latch node). C1a and C1b read the port-driven nodes N0 and N2. The reference uses the sg13g2_einvn_2 widths.
     - penalty (row hardening_penalty), printing each stage's delay
     - met at every corner, worst 196 ps at ss; the stage budgets at ss are missed by the DICE rise (52 ps), C1 fall (150 ps) and C2 fall (67 ps)
   * - 3
     - CLK fall to SAE was budgeted at 0.25 ns, less than one kit flip-flop plus the SAE driver.
     - serious
     - CLK fall to SAE budgeted at 0.7 ns inside a 3.2 ns access budget.
     - access prints clk_sae_ns beside tck_q_ns
     - clk_sae_ns 0.63 at ss, tck_q_ns 3.23 at ss with a 2.0 ns high time
   * - 4
     - A strike on SA_A's output just after resolution left the DICE holding the old word while Q never crossed, so a bench counting only wrong crossings saw no upset.
     - serious
     - Sense-amplifier outputs are buffered from the latch, W outlasts the strike, and an upset counts a stale word at the next rising edge as well as a wrong crossing.
     - strike, with sense-amplifier outputs struck from their 90% point in 50 ps steps over 300 ps, printing dice_commit_margin_ps
     - no upset from a sense-amplifier output strike at tt, sf, ff or fs; at ss the strikes on AF and BF at their 90% point upset the read (listed in signoff/pending)
   * - 5
     - A clock stopped low after a read kept SAE high, so a struck sense amplifier could force a DICE node for the whole stop.
     - serious
     - SAE is the self-ending pulse of case 1.
     - strike includes a strike with the clock stopped low after a read; leakage stops the clock low after a read
     - the clock-stopped strike gave no upset at any corner; the bench does not yet check that its altered precharge source took effect
   * - 6
     - The whole CI run was estimated at 240 to 530 core-minutes.
     - serious
     - Ten whole-macro cycles are timed at ss and the budgets are set from the measured rate. A readback run over 25 minutes is split across runs in the locked limits, never shortened. Faults aim at block benches.
     - doc/runtime.rst records the rate; .ci/run prints the elapsed time of each configuration
     - 6.8 core-seconds a cycle at ss; in CI one readback run took 28 to 36 minutes with eight runs sharing eight cores, and the whole run 206 to 230 core-minutes, both over budget (doc/runtime.rst)
   * - 7
     - Read energy at tt with a full-row word line came to 1.07 to 1.21 pJ against the 1.2 pJ limit.
     - serious
     - Four local word lines a row, so only the four selected columns swing and no cell is half-selected in a write.
     - energy (row read_energy), reads that change row and column and raise every Q
     - 2.57 pJ at tt, over the 1.2 pJ limit (listed in signoff/pending)
   * - 8
     - The first read after reset drove Q to the DICE's power-up content, a keeper on C2 contradicted a high-impedance Q, and an operating point can leave a symmetric latch metastable.
     - minor
     - C2 has no keeper, OE rises with the first read (see case 11), and benches preset latches with .ic.
     - readback starts from reset with every DICE preset opposite to its first read and counts a driven Q before the first read as an error
     - readback found Q undriven until the first read and no bit error at any corner
   * - 9
     - The model row named only tt, ss and ff, although sf at 1.08 V and -40 C is NMOS-limited and close to ss in access time.
     - minor
     - sf and fs are compared outside CI and recorded in the datasheet.
     - a make target of the model (not built yet, listed in signoff/pending)
     - not built yet
   * - 10
     - Offset sigma is about 13 mV with a minimum-size latch PMOS pair.
     - minor
     - Input pair and latch PMOS pair at least 0.5 um2 each.
     - offset (rows offset_sa_a and offset_sa_b), 50 fixed-seed samples
     - 11.5 mV (A) and 7.3 mV (B) at tt, 50 samples, over the 10 mV budget for A but within the limit
   * - 11
     - After reset, a read at edge 0 and another at edge 1: OE only started to rise at edge 1, so the first word was never seen at a rising edge and a processor lost its first fetch.
     - serious
     - OE rises with SAE at the first read's falling edge, so the first read is valid at the next rising edge like every other read.
     - readback samples the first read after reset at the next rising edge
     - readback captured the first read after reset at the next rising edge at every corner
   * - 12
     - Access time and the SAE pulse depend on a CLK duty cycle that the port table did not give. A 50% clock at 4 ns shortens the low phase to 2.0 ns and pushes SAE to the next rising edge.
     - serious
     - The port table in the README specifies CLK high 1.6 ns to 2.0 ns and low at least 2.4 ns at any period, so the access time holds with margin at the longest high time.
     - access runs at the longest high time (2.0 ns in a 4.4 ns period), readback at the shortest phases (1.6 ns high, 2.4 ns low)
     - access met at ss with the 2.0 ns high time; readback met at every corner
   * - 13
     - A strike on an inner stack node of the Q driver C2 is not masked by any later stage, and the plan listed only the inner nodes of C1a and C1b.
     - serious
     - C2's inner stack nodes (both stack midpoints and both enable nodes) are in the strike list, and C2 is sized to hold Q through them within the penalty.
     - strike
     - no upset at tt, sf, ff or fs; at ss a hold strike on C2's pull-down stack node (na) upsets Q (listed in signoff/pending)
