Design review
=============

Before design work the plan was checked in three passes, each working from the specification and the plan alone: ordinary operation, limits and mode changes, and the budgets. Each pass worked concrete cases with figures taken from the kit's models and the standard-cell Liberty, and nothing was simulated. The table is the record of those passes. Its last three cases came from a further pass over the plan and the specification. Every case is covered by the bench or run named beside it. The last column gives what the whole signoff run in CI showed, with the read path extracted from its layout (see the README for the run), unless it names another run.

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
     - met at every corner with the read path extracted, worst 184.5 ps at ss (CI run of 3d33e00); at ss the DICE rise is 62 ps behind the latch node, C1 takes 99 ps and 125 ps, and C2 is 24 ps and 45 ps behind the reference inverter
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
     - no upset at any corner; the DICE commits at least 74 ps before SAE falls (sf)
   * - 5
     - A clock stopped low after a read kept SAE high, so a struck sense amplifier could force a DICE node for the whole stop.
     - serious
     - SAE is the self-ending pulse of case 1.
     - strike includes a strike with the clock stopped low after a read; leakage stops the clock low after a read
     - the hold strike before the second read falls in the low phase after SAE has ended, the state that a clock stopped low leaves, and gave no upset at any corner
   * - 6
     - The whole CI run was estimated at 240 to 530 core-minutes.
     - serious
     - Ten whole-macro cycles are timed at ss and the budgets are set from the measured rate. A readback run over 25 minutes is split across runs in the locked limits, never shortened. Faults aim at block benches.
     - doc/runtime.rst records the rate; .ci/run prints the elapsed time of each configuration
     - 34 minutes for the macro's configuration in CI, over the 200 core-minutes (doc/runtime.rst)
   * - 7
     - Read energy at tt with a full-row word line came to 1.07 to 1.21 pJ against the 1.2 pJ limit.
     - serious
     - Four local word lines a row, so only the four selected columns swing and no cell is half-selected in a write.
     - energy (row read_energy), reads that change row and column and raise every Q
     - 2.48 pJ at tt with the read paths extracted (CI run of 3d33e00), over the 1.2 pJ limit (listed in signoff/pending)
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
     - 11.4 mV (A) and 7.2 mV (B) at tt, 50 samples; see case 18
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
     - no upset at any corner; the inner nodes of every C-element are clamped (case 14)

Review of the first cut
-----------------------

The first cut was run before the read path was drawn. The cases below were found in those runs, each was fixed at its cause, and the fix was run again.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Result
   * - 14
     - At ss the strike bench counted late but right reads as upsets. A hold strike drove a C-element stack node that floated between two off devices of one polarity to about -10 V, and the next read crossed VDD/2 about 150 ps late. The bench flagged Q at a fixed 0.56 ns after SAE.
     - serious
     - The bench now counts the specification's upset: a wrong crossing of Q, Q wrong at the time the read is due (4.0 ns after the rising edge that started it, with a 2.0 ns high time and the corner's own CLK-fall-to-SAE delay through the sequencer's clock gate and ctlbuf), or a stale word. Every inner stack node of every C-element gets a junction of the other polarity from an off 0.15 um device.
     - strike prints upsets, strike_delay_ps, hold_strike_delay_ps and q_margin_due_mv
     - no upset at 100 fC at any corner; a hold strike delays the next read by at most 36 ps (ss) and the least Q margin when due is 507 mV (ss)
   * - 15
     - Strikes during Q's transition were never tried, and one on an inner PMOS stack node of C2 pulled a rising Q back below VDD/2 at ss.
     - serious
     - Every DICE and C-element node (C1 and C2 outputs, inner stack nodes, keeper nodes and OE inverter outputs) is struck when Q passes 20%, 50% and 80% of its swing in the unstruck run of that corner. C2 is about twice the strength of the reference inverter, and its stack nodes are clamped. ``make strike-sweep-transistor`` sweeps every node through both reads at tt and ss.
     - strike; make strike-sweep-transistor (doc/strike_sweep.rst)
     - no upset at 100 fC at any corner in strike; the sweep results are in doc/strike_sweep.rst
   * - 16
     - Read energy was 2.57 pJ at tt, 2.1 times the limit.
     - serious
     - The DICE port enables were folded into the sense-amplifier outputs, which are NOR gates of the latch node and a local SAE inverter, so each port is one pull-up and one pull-down with no enable device. The isolation and tail devices were narrowed. The periphery was resized for its real loads, and the energy bench prints the split by block.
     - energy, with the split by block
     - 2.48 pJ at tt with the read paths extracted (1.39 pJ of it, CI run of 3d33e00), 2.08 pJ on the schematic, still over the limit (listed in signoff/pending; attempts in doc/failures.rst)
   * - 17
     - The penalty at ss was 196 ps on the schematic, leaving 4 ps for the layout.
     - serious
     - C1 and C2 were widened, their enable devices made three times the data devices, the DICE port pull-up made 6 um with a 2 um inverter ahead of it, and wide devices split into fingers. The reference keeps the sg13g2_einvn_2 widths and the DICE inverter sizes, and its port takes the DICE's port devices.
     - penalty, at every corner; signoff/readpath.toml at tt, ss and ff extracted
     - 126 ps at ss on the schematic with wire loads (signoff sim at 0ef899d); 180.6 ps at ss extracted, after the Q keeper; 184.5 ps after the wider port inverters (CI run of 3d33e00)
   * - 18
     - offset_sa_b came out at 7.3 mV and offset_sa_a at 11.5 mV from the same circuit.
     - minor
     - No circuit fault. With the two sense amplifiers swapped in the deck the larger sigma moved with the instance that comes first. The threshold draws themselves, read from ngspice for seeds 1 to 40, gave a pair sigma of 11.2 mV for the first-instanced amplifier and 7.4 mV for the second, against 9.1 mV and 8.8 mV for seeds 41 to 120. The difference comes from the draws of the fixed seeds. The bench is unchanged.
     - offset at 50 samples with the default seeds and with ``--seed 1000`` and ``--seed 2000``
     - 11.3 and 7.1 mV with the default seeds, 8.2 and 7.4 mV, and 9.1 and 7.2 mV with the other two draws (schematic, signoff sim at 62a893b)
   * - 19
     - The whole macro stopped with a time step too small at node clk at fast process, 1.08 V, 125 C.
     - serious
     - See the failure note on the clock node in doc/failures.rst.
     - access at the crossing ff_1p08V_125C (make crossings)
     - access completed at all five corners in CI and at ff_1p08V_125C (doc/crossings.rst)
   * - 20
     - Stage 1 was not gated by OE, although both stages must be.
     - serious
     - C1a and C1b are the OE-gated celem, with the enable devices at the rails, and each C-element has its own OE inverter so that no enable node is shared between C1a and C1b. The new nodes are in the strike list.
     - strike, penalty and energy
     - as cases 14, 15, 16 and 17

Review of the changed read path
-------------------------------

Each change of topology was checked against the requirements and the plan before it was simulated. The table records the cases raised in those checks and the bench that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Result
   * - 21
     - OE gating made C1 a three-high stack about three times weaker, so the penalty at ss would rise to about 240 ps.
     - serious
     - Case 17. Taking the gating off C1 was not an option, since both stages must be gated.
     - penalty
     - as case 17
   * - 22
     - The first NOR output stage restored a struck high output with about 64 uA against the 0.27 mA peak of a 100 fC strike, so the DICE write would land after SAE fell.
     - serious
     - One 5 um header shared by both outputs, 2.5 um data devices and 1.5 um pull-downs.
     - strike, sense-amplifier outputs struck from their 90% point in 50 ps steps over 300 ps
     - no upset at any corner at 100 fC; dice_commit_margin_ps at least 330 ps (schematic, signoff sim at 285595c)
   * - 23
     - The offset and strike decks still named the old DICE SAE pin and the old stack nodes, so they would stop or strike nothing.
     - serious
     - Both decks were rewritten with the new nodes.
     - offset, strike
     - both run at every corner
   * - 24
     - The shared header node of the NOR outputs floats between off PMOS in hold.
     - minor
     - An off 0.15 um NMOS gives it a junction to ground.
     - none beyond the circuit; the node is inside the sense amplifier and not in the specification's strike list
     - not struck
   * - 25
     - A StrongARM sense amplifier, tried so that a write could never reach the outputs, had a latch NMOS pair of 0.13 um2 that would add 7 to 13 mV of offset, outputs held low by a 1 um device against the strike, and soft inner nodes.
     - serious
     - The pair was made 0.51 um2 and the outputs stronger. The offset bench then showed a built-in offset of -11.6 mV and 18.7 mV sigma, so the StrongARM latch was dropped for the isolated latch with NOR outputs (failure note in doc/failures.rst).
     - offset
     - 11.3 and 7.1 mV with the isolated latch
   * - 26
     - A keeper on Q fed from Q through an inverter, drawn after the sweep found Q stranded near VDD/2, would have pulled Q back to its old level, since its inverter lags Q.
     - serious
     - The keeper is a weak OE-gated C-element of N1 and N3, which flip ahead of the midpoint of Q's edge. This departs from the plan, in which C2 has no keeper. Q stays undriven while OE is low. The review of the new keeper found no circuit fault and put its cost at about 10 ps of penalty at ss.
     - penalty; strike, with the keeper's inner nodes in the list; make strike-sweep-transistor
     - extracted penalty 169 ps at ss before the keeper and 181 ps after (signoff/readpath.toml at 5bcc147 and a0b5878)

Cases found by the strike-time sweep and the crossings
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Result
   * - 27
     - At ss a strike on the OE inverter output of C1b or C2 held that enable off for about 1 ns, so Q crossed after its due time (12 of 5,412 strikes in the sweep at 5bcc147).
     - serious
     - The OE inverters were widened to 2 um NMOS and 1 um PMOS, at no read energy since OE is still while reading.
     - strike; make strike-sweep-transistor on the enables again
     - no upset in 410 strikes on the enables and port inverters at ss (a0b5878), delay from the enables under 5 ps
   * - 28
     - At the crossing ss, 1.08 V, -40 C a strike on the port inverter output atb or btb while Q falls keeps the 6 um port pull-up on past the SAE pulse, so the DICE is left between its states when the read is due.
     - serious
     - The restoring PMOS of both port inverters was widened from 0.6 um to 1.0 um, and the reference latch's port inverter follows it. Seven attempts, among them a gated NMOS that lifts atb, are in doc/failures.rst.
     - the row strike_ports_cold (the sweep of atb and btb on ss_1p08V_125C at -40 C, in CI); make crossings; the sweep of atb and btb at tt and ss
     - before: 1 upset in the crossing's strike bench and 13 in 164 swept strikes (a72f5b3 and a0b5878); after (48dad53): no upset in the 164 swept strikes at ss_1p08V_m40C, at ss_1p08V_125C or at tt_1p20V_27C, and none in the crossings' strike benches; extracted penalty 184.5 ps at ss, 195.0 ps at ss with bcs passives

Cases found by the model and the sequencer's flow
-------------------------------------------------

The model, the sequencer's benches and its flow add no block to the architecture, so they had no review of their own. These cases came up while they were built.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Result
   * - 29
     - In the cycle of the first read after reset, Q is driven for about 0.7 ns with the DICE's power-up content, because ctrl raises OE at the falling edge of that read, with SAE, and not at the next rising edge as the architecture has it.
     - minor
     - Mended under case R5: ctlbuf raises OE halfway through the first SAE pulse, and the model does the same.
     - readback (more than one crossing in a cycle is an error) and seq_bench
     - see case R5
   * - 30
     - The stock flow's global-route step rewrote CLK with an even duty cycle, so SAE and OE paths from the falling edge were timed 400 ps late after it.
     - serious for the slack rows
     - flow/grt_clock.tcl restores the clock's waveform after that step.
     - seq_flow, timing each library corner alone on the final database
     - sequencer slack rows met
   * - 31
     - Hold slack at the fast library corner on the gated-clock outputs (CS, WE, PRE_N, WLEN) is the clock-gate and buffer delay less the tree's skew, and the flow cannot add delay there because these paths are part of the clock network.
     - minor
     - None needed while positive. It is the first figure that a change to the clock tree moves.
     - row sequencer_hold_fast
     - 22.4 ps (seq_flow)
   * - 32
     - The control bench's line loads are estimates, so its CLK-to-SAE time is 40 to 65 ps below the macro's, and the model reads out early.
     - minor
     - None. The model agrees with the transistors within 3% at all five corners, against the 10% allowed.
     - row model_access at tt, ss and ff; make model-corners at sf and fs
     - see doc/model.rst

Cases of the review of the drawn read path
------------------------------------------

Cases R1 to R8 come from a review of commit 508b4bb made outside the project, which ran its own cases and read the netlists, layout script, benches and documents. The table gives the project's fix for each and the run that covers it. Every case is mended or recorded here.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Result
   * - R1
     - A 100 fC strike on a sense amplifier's latch node (x or xb) up to 150 ps after its output passed 90% flipped the amplifier while SAE was high. Its port wrote the old value against the other port's new one, and the DICE kept the old word (3 of 152 strikes at tt, 9 of 252 at ss, 5 of 150 at sf).
     - serious
     - The latch devices are short and wide at the former gate areas (NMOS 3.9/0.13 um, PMOS 3.85/0.13 um, two fingers), so a resolved latch holds its nodes against the strike's 0.27 mA peak at ss with 0.45 mA from its PMOS and 0.25 mA from its NMOS and tail. The offset stays, since the gate areas do (doc/failures.rst).
     - strike, with the four latch nodes struck at their amplifier's 90% point, 75 ps and 150 ps after it and 300 ps before SAE falls, in both reads; the bench prints dice_settle_ps and latch_strike_settle_ps
     - before the fix, 2 upsets in 328 strikes at ss (signoff sim at 99a06f6); after it, see the README's table for the CI run. A latch-node strike leaves the DICE back on its word at least 0.92 ns before the next rising edge (ss, signoff sim after the settle figure was mended). A DICE-node hold strike can leave a node off its word at that edge (dice_settle_ps positive at every corner) while Q stays right, which stays open.
   * - R2
     - The read path was drawn as one row about five times longer than high, with 216 fF of wiring, pairs 23 um apart, and a script that had grown a placer and a track router.
     - serious
     - Three rows of two mirrored halves around C1a, C2 and C1b, 35.0 x 33.7 um, every device at a written place and every track at a written index, with the switching nodes on shared middle stripes. The wiring fell only to about 185 fF, because about 68 fF of it lies inside the generated devices, and the script is 652 lines, about 210 of them tables, against the 250 lines aimed at.
     - signoff/readpath.toml (DRC, LVS, penalty at tt, ss and ff); spacing; penalty at every corner; make wiring
     - SIGNOFF PASS; see the README's table for the penalty and the least pair spacing
   * - R3
     - Read energy at tt stays over its limit. Split by supply, no point found within the penalty and strike rows went below about 1.7 pJ.
     - serious
     - Marked out of reach in the locked limits with three attempts. A fourth attempt (compact layout, a smaller Q keeper and SAE inverter) and a part-by-part floor are in doc/failures.rst. Ending the word line before the clock, which would cut the data-line and bit-line swing, was not tried, because it moves ctlbuf's timing, the model and the edge order of the readback at every corner.
     - energy, printing its split by part from one supply a part, the parts adding up to read_pj
     - 2.32 pJ at tt (signoff sim at 759decc), 2.30 pJ in the CI run of 4b312c9, listed in signoff/pending
   * - R4
     - CI took about 260 core-minutes and 38.9 minutes, and on a loaded machine the readback passed its own time limit.
     - serious
     - The macro's benches integrate with the trapezoidal rule, which takes about a fifth fewer time points than gear at the same tolerances (doc/runtime.rst). .ci/run prints its CPU total.
     - .ci/run's last line and doc/runtime.rst
     - 27.8 minutes and 196.9 core-minutes in the CI run of 57b0fb2, 30.1 minutes and 207.4 core-minutes in that of 4766314, 35.4 minutes and 246.7 core-minutes in that of 4b312c9 and 33.3 minutes and 234.0 core-minutes in that of 18f8cf6, after the flow's netlist of ctrl made each readback run about 40% longer (case R7); over the CPU limit, in signoff/pending as ci-time
   * - R5
     - In the first read after reset, Q crosses VDD/2 several times near mid-rail before it settles, and at ff, 1.08 V, 125 C the fixture leaves C1a and C1b opposite to the DICE preset (case 29).
     - minor
     - ctlbuf raises OE only once oe_i is high and the first SAE pulse is halfway through, from a tap after the first long stage of the pulse-width chain, and its feedback holds OE until reset. The OE driver is sized for the 310 fF of the four read paths' OE gates. The fixture presets C1a, C1b and their keepers with the DICE, and presets Q at the power-up word's level, opposite to the first read's word, as a bus keeper would hold it. OE at the end of the pulse was tried first and was too late at ss (doc/failures.rst).
     - readback, which counts more than one crossing of VDD/2 by a bit between two rising edges as an error (q_crossing_errors) and checks that Q stays at its preset level until the first read; the ctlbuf bench prints when OE rises against SAE and the next edge
     - readback rows in doc/results.rst. Before the fix to the OE timing, 8 errors at ss (signoff sim at b7ba471); after it, no error and no extra crossing at tt and ss (signoff sim at 68f755d). The readback measurement run on the access pattern, from a scratch configuration at 68f755d, gave no error and one crossing in the first read at all five corners. OE crosses VDD/2 277 ps (ff) to 721 ps (ss) after SAE rises (ctlbuf bench, signoff sim at 68f755d)
   * - R6
     - No bench measures the bit cell's read or write margin, with or without mismatch.
     - serious for a memory
     - bench/cell.sp measures the read noise margin from the butterfly of the two half-cells (spice/bitcell.sp is now two instances of bitcell_half), the write margin by a DC sweep of one bit line from the stored state, and a 2.0 ns read disturb at fs with floating bit lines. Rows of the project's own with 25 fixed-seed samples each, judged on the mean less three sigma, because the four rows then cost about 3.4 core-minutes of CI; `make cell-mismatch` runs 100 samples.
     - cell (read_snm at fs and ff, write_margin at sf and ss, read_disturb at fs) and tests/snm.test
     - rows read_snm, write_margin and read_disturb in doc/results.rst; 100 samples in doc/cell.rst
   * - R7
     - The transistor benches simulate the Yosys netlist of ctrl, not the flow's final netlist with its clock tree.
     - minor
     - `make build` runs the OpenROAD flow up to its final netlist, and scripts/netlist.tcl writes it as kit cells, with the clock tree's dummy loads left open as the kit's Verilog allows. Every transistor bench simulates it. At ss it starts SAE 0.44 ns later after the falling edge (0.628 ns to 1.070 ns) and puts the access time 0.44 ns later (3.251 ns to 3.690 ns), both from the access bench run by signoff sim on the trees of 4766314 and b7ba471. The readback at ss then gives a data-line differential at SAE of 91 mV in place of 121 mV, SAE rise to PRE_N fall of 230 ps in place of 344 ps, and the SAE pulse ends 309 ps before the next rising edge in the ctlbuf bench, under the architecture's 0.4 ns (signoff/pending). Turning the flow's port buffers off was tried and left a hold violation (doc/failures.rst).
     - access and readback, and every other transistor bench, on the flow's netlist
     - access_time (3.670 ns at ss) and readback rows in doc/results.rst; the readback runs took about 40% longer (doc/runtime.rst)
   * - R8
     - The README, the datasheet and the review table carry their own copies of the results.
     - minor
     - scripts/results.tcl writes doc/results.rst from signoff's report.json and values of a named run (`make results`), and the datasheet includes it. The README points to it. The result column of this table points to its rows, or names the run of any other figure.
     - tests/results.test; make results
     - doc/results.rst
