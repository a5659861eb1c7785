Design failures
===============

Each note gives what failed, its cause and the fix. Every run named here is a schematic simulation unless the note says otherwise.

DICE write too slow
-------------------

The first DICE wrote a 1 through a two-high PMOS port against 0.5 um storage NMOS, so the write was ratioed. N0 rose 380 ps after SAE while the reference latch node fell in 120 ps, and the penalty bench gave 477 ps at tt. The storage devices were cut to 0.15 um NMOS and 0.3 um PMOS, and the PMOS port was widened to 7 um with the data device next to the node. The penalty became 126 ps at tt.

Sense amplifiers not reset at ss
--------------------------------

With 0.8 um2 input pairs and 1 um isolation devices, the penalty bench failed its second read at ss. When SAE fell, the sense amplifiers' 0 V latch nodes were dumped onto DLB, and the 0.6 um data-line precharge could not restore it through the isolation devices within the low phase. The isolation devices were widened to 2 um and the latch gate areas cut to 0.51 um2 (NMOS) and 0.5 um2 (PMOS). In the whole macro the same fault gave 14 bit errors in a 14-cycle readback at ss_1p08V_125C, with a differential of -7.6 mV at SAE for a read after a read of opposite data. The data-line precharge in colmux was widened from 0.6 um to 1.2 um, and the same run then gave no error and +9.6 mV.

Strike bench that struck nothing
--------------------------------

The first strike bench altered its current sources with ``alter @is0_$n[exp]`` inside a foreach loop. ngspice reads ``$n[exp]`` as an index into the list variable ``n``, so every alter silently did nothing and the bench reported no upset with Q unmoved. The bench now uses ``alter is0_$n exp = [...]`` and prints q_disturbance_mv, the largest movement of Q in any strike, so a bench that strikes nothing shows up.

Struck DICE node slow to recover
--------------------------------

After a 100 fC hold strike, N0 still sat at 0.51 V at the next rising edge, 0.9 ns later, because its 0.15 um and 0.3 um restoring devices face about 25 fF of port drains and C1 gates. Q did not move, and the other three nodes held the word. The strike bench counts a stale word when both nodes of one polarity hold the old value at the next rising edge, which is when the DICE has kept the old word.

Decode check window
-------------------

The first run of the row decoder check reported 64 decode errors although every selected word line rose and no other did. The check for lines low between accesses started before the selected line had finished falling, because WLEN to WL takes 315 ps at tt and 511 ps at ss. The check now starts 1.75 ns into each access.

Parameters inside .control
--------------------------

ngspice does not evaluate a ``.param`` or a braced expression inside a ``.control`` block, so a ``.meas`` with ``val={vdd/2}`` failed and a bench measured nothing. Benches read the supply from ``v(vdd)`` and the end of the run from the time vector.

Preset of the DICE ignored
--------------------------

The first readback deck preset ``xdut.xreadpath0.xdice.n0`` with ``.ic``. ngspice ignored it with a warning, because a port net takes the name of the net it connects to in the parent (``xdut.xreadpath0.n0``). The decks now name the parent nets.

Sequencer cells missing from the simulation
-------------------------------------------

signoff adds to a run only the kit cells that it finds instantiated in the deck and in the listed schematics. With the mapped sequencer given as a ``netlist`` the kit cells inside it were never added, and ngspice stopped on an unknown ``sg13g2_or2_1``. The sequencer netlist is now given as the schematic of ctrl, and every kit cell it may use is listed with an empty schematic, so the kit's own SPICE serves.

Sense enable fired in reset
---------------------------

At ff_1p32V_m40C, SAE fired one pulse in reset before the first clock edge. Its gating latch runs on the inverted clock, so it is closed while CLK is low in reset, and it had powered up set. SAE is now gated with the synchronised reset through one and2_1, which added about 0.13 ns to clock fall to SAE at ss (478 ps to 606 ps). The Icarus bench now checks that no output is unknown from before the first edge on.

Column selects unknown in Icarus
--------------------------------

The column selects went to X in the high phase, because the gating condition written into each generated clock-gate's port connection evaluated to X. Decoding the column into a 4-bit vector outside the generate loop fixed it.

Control delays too long
-----------------------

The first ctlbuf made W 0.99 ns at tt (about 1.6 ns at ss) and delayed WLEN 0.69 ns after the last row-address change at ss, which cut the word-line time. Shorter long-channel devices in the chains fixed both (SAE chain 1.2 um to 0.9 um, WLEN chain 1.0 um and 0.5 um to 0.45 um and 0.30 um).

Small data-line differential at ss
----------------------------------

In the first 14-cycle readback at ss_1p08V_125C, the data lines held only about 10 mV at SAE, and the read was right only because the sense amplifiers resolved while the word line was still on. The word line rose 1.6 ns after CLK, because CLK was driven by an sg13g2_inv_1 into the sequencer's 19 clock pins (about 60 fF) and the first ctlbuf added a long WLEN delay. With CLK driven from an sg13g2_inv_8 and the shorter WLEN chain, the word line rose 1.3 ns after CLK, but the differential at SAE was still 25 to 30 mV. A probe of one column showed BLB falling to 0.1 V while DLB stayed near VDD. The column mux had only NMOS pass gates, which stay off until the bit line has fallen by a threshold (about 0.5 V at ss and 125 C). PMOS read pass gates were added beside the NMOS write pass gates. The same ten-access run then gave 217 mV, and the readback in CI gave at least 223 mV at ss.

Time step too small at fs
-------------------------

The readback at fs_1p32V_125C stopped at the first rising clock edge with "timestep too small", trouble with node clk, with the trapezoidal rule and with either linear solver. With gear integration (``method=gear`` in the configuration's spice options) the same ten-access run completed with no bit error, so every bench now runs with gear. The tolerances stay at ngspice's defaults.

Strike start before SAE at ff
-----------------------------

With gear integration at ff_1p32V_m40C the strike bench measured nothing, because the first sense-amplifier output had passed its 90% point on the data-line swing before SAE rose, and the measure looked for a rising crossing only after that. Each strike step now starts at the later of the output's last 90% crossing and the SAE rise, and ff gave no upset.

Stage 1 too slow once gated by OE
---------------------------------

Gating C1a and C1b by OE made each of their stacks three high. With 0.8 um and 1.5 um data devices and enable devices twice as wide, the penalty bench gave 311 ps at ss_1p08V_125C, with C1 at 176 ps and 200 ps and C2 88 ps behind the reference inverter. A sweep of the sizes on the penalty bench at ss showed that C1 was limited by its own stack and by the slow edge of N0 through the DICE port. The enable devices were made three times as wide as the data devices (their gates are still while reading, so they cost no switching energy), the data devices of C1 were widened to 2.2 um and 3.4 um, C2 to 3.4 um and 5 um, the port pull-up to 6 um with a 2 um inverter ahead of it, and wide devices were split into fingers to cut their junction capacitance. The penalty became 126 ps at ss and 83 ps at tt.

Sense amplifier with a built-in offset
--------------------------------------

A StrongARM latch with its input pair on DL and DLB was tried in place of the isolated latch, so that a write on the data lines could never reach the outputs. The offset bench gave 18.7 mV and 17.1 mV sigma over 50 samples and -11.6 mV without mismatch. Both latch nodes fall together before the latch regenerates, so the output inverters switch during that common-mode fall, and their unequal loads (the port inverter on one side and the port pull-down on the other) feed back unequally. With twice the device areas the latch no longer changed its decision across the bench's 64 mV range. The isolated latch was kept, and its outputs were made NOR gates of the latch node and a local inverse of SAE, so they stay low whenever SAE is low. The offset bench then gave 11.3 mV and 7.1 mV.

Sense-amplifier outputs weaker than a strike
--------------------------------------------

The first NOR output stage had a 1.2 um pull-up header for each output in series with a 1.2 um data device, about 64 uA at ss against the 0.27 mA peak of a 100 fC strike. A struck high output would have collapsed for about 450 ps and delayed the DICE write past the end of SAE. This was found by reading the circuit before it was simulated. Both outputs now share one 5 um header, with 2.5 um data devices and 1.5 um pull-downs.

Strike bench too slow for CI
----------------------------

The strike bench with the sequencer's clock gates and ctlbuf took about 15 s a strike run, about 30 minutes for one charge at one corner. Two columns of 16 cells, four clock gates and a 10 ps largest time step made most of it. The bench now reads both words from one column, keeps only the clock gate and AND gate of the SAE path, and lets ngspice take steps of up to 20 ps, which moved Q's crossing by less than 6 ps. A strike run takes about 3 s.

Strike times read from the wrong plot
-------------------------------------

The first strike bench printed empty strike times and failed to index its list of times. ngspice looks up ``$&name`` in the current plot, which after each ``tran`` is the new run, so every value taken from the unstruck run must be copied into a variable before the next ``tran``. A list of one time is a scalar that cannot be indexed, so every node class now has at least two strike times.

Read energy over its limit
--------------------------

The read-energy row has missed its 1.2 pJ limit at tt in four recorded attempts, all from the energy bench at tt_1p20V_27C, the first three on the schematic and the fourth with the read paths extracted:

.. list-table::
   :header-rows: 1

   * - Attempt
     - read_pj
     - Read paths
     - Rest of the macro
   * - first cut, with enabled DICE ports
     - 2.57 pJ
     - 1.16 pJ
     - 1.41 pJ
   * - read path redesigned (enables folded into the sense-amplifier outputs, OE-gated stage 1, penalty sizes), periphery of the first cut
     - 2.34 pJ
     - 1.07 pJ
     - 1.26 pJ
   * - periphery resized for its loads (ctlbuf, row decoder, data-line and bit-line precharge)
     - 2.08 pJ
     - 1.08 pJ
     - 1.00 pJ
   * - compact read-path layout, Q keeper and SAE inverters trimmed (commit 759decc, extracted)
     - 2.32 pJ
     - 1.25 pJ
     - 1.07 pJ

Each read path takes about 270 fJ for a read that raises Q: about 100 fJ in its two sense amplifiers, 120 fJ in the DICE nodes and ports, which carry the stage-1 gates, and 60 fJ in C2 with its 20 fF load (penalty bench at tt with one supply for each part). The data-line precharge takes another 300 fJ, most of it refilling the latch nodes of the eight sense amplifiers, whose gate area is set by the offset row. A read path with C1 and C2 about half as wide and weaker sense-amplifier outputs took 237 fJ against 350 fJ on the penalty bench at tt, but gave a penalty of 230 ps at ss on the schematic, over the 200 ps limit before extraction. Within the penalty, strike and offset rows, the four read paths need about 0.95 pJ and the rest of the macro at least about 0.5 pJ, so the row is out of reach of this architecture. With the read paths extracted, the CI run of commit 9642393 gave 2.47 pJ, of which the read paths drew 1.38 pJ, since their wiring and the Q keeper add to every switched node. The CI run of commit 3d33e00, with the wider port inverters, gave 2.48 pJ extracted (read paths 1.39 pJ).

The fourth attempt started from the compact layout of commit 2a6f8c2, which gave 2.363 pJ (energy bench at tt, extracted read paths, trapezoidal integration). Each size change was screened on the penalty bench at ss_1p08V_125C and the energy bench at tt, and only the kept ones were run on the strike bench. Two were kept. The data devices of the Q keeper went from 1.0 um and 0.5 um to 0.4 um and 0.2 um (commit 6f98fe4, 2.3525 pJ, penalty 145.8 ps at ss), and the SAE inverter of each sense amplifier from 0.8 um and 0.6 um to 0.5 um and 0.4 um (commit 759decc, 2.321 pJ, penalty 147.9 ps at ss and 158.2 ps at ss_1p08V_125C_bcs). Both gave no upset on the strike bench at 100 fC at ss_1p08V_125C and sf_1p08V_m40C. Three screens were dropped:

.. list-table::
   :header-rows: 1

   * - Change screened
     - read_pj at tt
     - Penalty at ss
   * - C2 data devices 4.0 um and 2.8 um, from 5.0 um and 3.4 um
     - not run
     - 156.7 ps, C2 12 ps later on the rising Q
   * - DICE port pull-downs 2.2 um, from 3.0 um
     - 2.355 pJ, 8.5 fJ saved
     - 153.6 ps, set by the falling Q
   * - SAE inverter 0.3 um and 0.25 um, on top of commit 759decc
     - 2.306 pJ, 15 fJ saved
     - 155.1 ps, the DICE node 8 ps further behind

The parts of the read at commit 759decc come from the energy bench at tt on its tree. The least values come from the same bench on the screened trees, which were not committed, and the wiring from the extraction of signoff run signoff/readpath.toml.

.. list-table::
   :header-rows: 1

   * - Part
     - Energy (fJ)
     - Set by
     - Least value in these runs
   * - readpath_fj
     - 1,251.2
     - the Q loads (four of 20 fF), the penalty (DICE ports, C1 and C2), the strike row (sense-amplifier outputs), the offset row (latch pairs) and 185 fF of wiring a bit
     - 1,239.7 fJ, at 155.1 ps of penalty
   * - dlpre_fj
     - 319.6
     - the offset row, since it refills the latch nodes of the eight sense amplifiers
     - 319.6 fJ, within 4 fJ in every run
   * - sae_fj
     - 201.3
     - the offset row (tail and isolation gates) and the penalty (SAE inverters)
     - 194.5 fJ, at 155.1 ps of penalty
   * - rowdec_fj
     - 178.0
     - nothing in particular, not changed in this attempt
     - 177.6 fJ
   * - pre_n_fj
     - 110.9
     - nothing in particular, not changed in this attempt
     - 110.8 fJ
   * - array_fj
     - 88.7
     - nothing in particular, not changed in this attempt
     - 88.7 fJ
   * - cs_fj
     - 84.2
     - nothing in particular, not changed in this attempt
     - 84.1 fJ
   * - wlen_fj
     - 54.2
     - nothing in particular, not changed in this attempt
     - 53.8 fJ
   * - colsel_fj
     - 26.7
     - nothing in particular, not changed in this attempt
     - 26.4 fJ
   * - oe_fj
     - 6.1
     - nothing in particular, since OE is still while reading
     - 6.0 fJ
   * - we_fj, wd_fj, wdrv_fj
     - under 0.1
     - nothing, no write in the cycle
     - under 0.1 fJ

Little is left to trim within the rows. Screens that narrow a device on the path from SAE to Q save 8 to 15 fJ each and spend 5 to 8 ps of the 12 ps left under the 160 ps budget at ss, so the read paths stay near 1.25 pJ and the macro near 2.3 pJ, above the 1.7 pJ aimed at. Most of the gap lies in the read paths' wiring and their sense amplifiers, and in the data-line precharge that the offset row sets. The output pull-up of the sense amplifier was left alone. A DC operating point of the two devices alone, on the ss model cards at 125 C, gives 0.19 mA through the 5 um header and the 2.5 um pull-up in series with the output at 0 V, which is already below the 0.27 mA peak of a 100 fC strike, so only the strike bench holds that device pair. The periphery was not changed in this attempt. Its largest lever not taken is a word line that ends before the clock: at tt the bit lines fall to about 0.02 V and the data lines follow, so part of dlpre_fj and array_fj pays for a swing far beyond what the sense amplifiers need. It moves ctlbuf's timing, the model and the readback's edge order at every corner, so it was left for a later attempt. The row stays in signoff/pending with its best figures, 2.08 pJ on the schematic and 2.32 pJ extracted.

Crossing count that was never exactly one
-----------------------------------------

The strike bench counts the crossings of VDD/2 in each read as a mean over the run times its length. The product was 0.9999999 in some runs, and ``ne 1`` counted those reads as upsets although Q crossed once and the word was right (a hold strike on N3 at ss on the extracted read path, checked from its waveform). The count is now compared with 0.5 and 1.5. A second fault of the same run: the hold strike before the second read was placed 0.3 ns after SAE fell, which at ss lies 30 ps before the first read is due, so the strike was judged as part of the first read. It is now placed 0.1 ns after the first read is due.

Strike names of the schematic on the extracted read path
--------------------------------------------------------

Once the read path was drawn, the strike bench still named inner nodes as the schematic does (``xread.xc1a.pe``). The extracted netlist is flat and names them ``xread.xc1a_pe``, so those current sources hung on bare nodes of their own and struck nothing while the run reported no upset. The bench now uses the extracted names, and it prints no figure when any struck node swings more than a few times the supply, which only a bare node does.

Q stranded near VDD/2 by a strike on stage 1
---------------------------------------------

The sweep of strike time at ss on the schematic found a 100 fC strike on C1b, 13 ps after a falling Q passed 80% of its swing, that left C2 with its inputs apart. Q stopped at about 0.50 V with nothing driving it, and the recovering C1b gate coupled it up across VDD/2 and back, three crossings in all. A keeper fed from Q through an inverter was drawn first, but a review before simulation showed that its inverter lags Q, so it would have pulled Q back to its old level. Q now has a weak OE-gated C-element keeper fed from N1 and N3, which flip ahead of the midpoint of Q's edge, so the keeper finishes the edge. It is gated by OE like C2, so Q stays undriven in reset.

Time step too small at node clk
-------------------------------

The access bench at ff, 1.08 V, 125 C stopped 6.1 ns in, at the first falling clock edge in reset, with "timestep too small", trouble with node clk, under the configuration's options (``klu method=gear``). The same deck stopped 6.2 ns in at tt_1p20V_27C. Node clk was not the cause. ngspice names the first node in its own order that fails the convergence test, so the name follows the netlist rather than the fault. When the clock driver was changed, the named node moved with it: to the gate node behind a kit resistor, and to the output and inner node of an sg13g2_buf_2 placed ahead of the sg13g2_inv_8. A driver of another size only moved the stop to another corner or deck.

The cause was the array. The operating point left all 256 bit cells at their metastable point, with both storage nodes at 0.51 V, because no bench preset them. The first clock edges disturbed every cell alike, and at the stop the cells were resolving together, their storage nodes spread from 0.12 V to 0.84 V within one time step.

The macro benches now preset every cell to hold 0 through ``bench/array_preset.sp``, which ``scripts/gen_array.tcl -preset`` writes, and the clock driver is unchanged. With the resized periphery, the access bench completed at all five corners and at ff_1p08V_125C. With the first-cut periphery, the preset lowered the access bench's Newton iterations at every corner where the deck had completed without it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iterations without the preset
     - Iterations with the preset
   * - ss_1p08V_125C
     - 4,857
     - 4,730
   * - ff_1p32V_m40C
     - 5,473
     - 5,440
   * - sf_1p08V_m40C
     - 5,563
     - 5,245
   * - fs_1p32V_125C
     - 5,417
     - 5,111

Port inverters too weak at ss and -40 C
---------------------------------------

At the crossing ss_1p08V_m40C a 100 fC strike on the port inverter output atb (or btb) while Q fell left N1 and N3 near VDD/2 when the read was due: a stale word by the strike row's rule, 13 of the 164 strikes of the sweep of atb and btb at commit a0b5878, none at the five locked corners. The struck node turns on the 6 um port pull-up against the port's own 3 um pull-down for as long as it stays low, and at -40 C the 0.6 um restoring PMOS of the inverter took longer than the rest of the SAE pulse to lift it.

The attempts were run on the extracted read path at commit ef0ac65. The first five were screened by adding the device in a scratch copy of the strike and penalty decks, so the added device had no wiring of its own; the last two were drawn and extracted. Each gives the upsets of the sweep of atb and btb at ss_1p08V_m40C (164 strikes) and the penalty at ss_1p08V_125C and at the crossing ss_1p08V_125C_bcs, where the penalty is highest.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Upsets in the sweep
     - Penalty at ss (ps)
     - Penalty at ss, bcs (ps)
   * - 0.6 um restoring PMOS, as drawn before
     - 13
     - 180.6
     - 191.0
   * - 1.5 um restoring PMOS, drawn (previous attempt, a0b5878)
     - 0
     - 189
     - not run
   * - 0.8 um restoring PMOS, screened
     - 3
     - 183.0
     - 193.5
   * - 1.0 um restoring PMOS, screened
     - 0
     - 185.7
     - 196.2
   * - 1.0 um NMOS from VDD gated by af (bf), lifting atb (btb) while the port writes 0, screened
     - 0
     - 188.0
     - 196.3
   * - the same NMOS at 0.5 um, screened
     - 0
     - 184.4
     - 192.7
   * - the 0.5 um NMOS drawn, from VDD and then diode-connected from af
     - not run
     - 192.4 and 196.3
     - not run
   * - 1.0 um restoring PMOS, drawn, with the reference port following (48dad53)
     - 0
     - 184.5
     - 195.0

The gated NMOS acted only in the failing case and cut the worst delay that a strike on atb or btb added to a read from 668 ps (0.6 um PMOS) and 543 ps (1.0 um PMOS) to 166 ps, but drawn it brought a new net into the NMOS channel, and the placer's first-fit tracks rearranged the wiring of the DICE section: about 30 fF more wiring and 8 ps to 12 ps more penalty than the screen. The 1.0 um PMOS changes one width and no net, so the layout keeps its tracks. It was kept, the reference latch's port inverter follows it, and the case stands as the row strike_ports_cold in signoff/vouchram.toml: the sweep of atb and btb on the locked slow corner taken to -40 C. The price is about 4 ps of penalty at ss: the worst of 20 mismatch samples at ss is 194.3 ps, against 192.3 ps before.

Strike bench stopped on the schematic
-------------------------------------

A sweep of the strike bench with ``signoff sim --schematic`` at ss_1p08V_m40C stopped with ngspice exit code -11 before its first time step. The bench saves and strikes the flat node names of the extracted read path (``xread.xc1a_pe``), which the hierarchical schematic does not have. The run failed, as a check that cannot run must. Strike runs are made on the extracted read path only, and the port-inverter attempts above were screened by adding devices to a scratch copy of the deck, which then ran on the extracted read path.

Clock waveform lost in the sequencer's flow
-------------------------------------------

The first run of flow/seq_flow.sh timed ctrl against a 2 ns high phase. The stock global-route step writes the clock again with an even duty cycle, so every constraint file from global routing on had the falling edge of CLK at 2 ns in place of 1.6 ns, and the paths of SAE and OE, which start at the falling edge, were timed 400 ps late. flow/grt_clock.tcl keeps the waveform before that step and puts it back after it.

Planted bit-cell faults that the sense margin did not see
---------------------------------------------------------

The first two planted bit-cell faults left the row sense_margin met at ss_1p08V_125C (model_read, signoff sim). With both access devices at 0.26 um length, the differential at SAE fell from 226 mV to 206 mV, and with both pull-downs at 0.15 um it was 205 mV. The read current is set mostly by the access device in saturation, and the bit line has 0.85 ns to develop. A decimal slip on the BL-side access device (1.3 um for 0.13 um) gave 76 mV at ss, but it also stopped the bench's write of a 0 at four corners, so signoff voided those runs instead of judging the figure. The planted fault is the same slip on the BLB-side device, which the write does not need. It gave 78 mV at ss_1p08V_125C and 175 mV at tt, and the row misses on its figure.

Q shows the power-up word in the first read
-------------------------------------------

The model bench showed that Q is driven for about 0.7 ns with the DICE's power-up content in the cycle of the first read after reset (tt parameters). ctrl raises OE at the falling edge of that read, when SAE rises, so C2 drives Q before the DICE has taken the new word. The architecture has OE rise at the next rising edge. Q is right at the rising edge after the read, where it is sampled, and the sequencer bench, which checks it there, passes. ctrl is not changed, because moving OE to the rising edge would also move the first valid Q of the readback, and the change would need a readback run at every corner. The case stays open in doc/design_review.rst.

Stretch strike judged by a sample after its due time
----------------------------------------------------

With the strike bench's step allowed to reach 100 ps, strike_200fc gave one upset at ss_1p08V_125C: a 200 fC strike on the C1b output at Q's 80% point of the read that lowers Q (a copy of the strike bench that struck only C1b and wrote its waveforms, signoff sim at 0719df0). C1b was driven to -0.73 V, C2 held Q near 0.87 V, and Q fell through VDD/2 about 25 ps before the read was due, with 205 mV of margin when due, while the DICE held the new word. The bench counts a crossing in a read's window by the first time point after it, not by its interpolated time, and that point fell after the due time, so the read was counted as having no crossing. The read is late (537 ps) but right, so this upset is an error of the bench. The bench now places each crossing in its window by its interpolated time. The stretch row has not been run again since. The upset at sf (a strike on atb that leaves a stale word) is real, as before.

Sense-amplifier latch flipped after resolution
----------------------------------------------

The strike bench did not strike the sense amplifiers' latch nodes x and xb, which stay regenerative while SAE is high. With them added (struck at the output's 90% point, 75 ps and 150 ps after it, and 300 ps before SAE falls), the strike bench at ss_1p08V_125C on the extracted read path of commit 99a06f6 gave 2 upsets in 328 strikes (signoff sim). Both were strikes on xsaa_xb in the read that lowers Q, at the 90% point and 75 ps after it: the amplifier flipped, its port wrote the old value against the other port's new one, and the DICE kept the old word. A scratch copy of the same deck that struck the latch nodes every 25 ps up to 150 ps after the 90% point (stopped after 58 of its 64 strikes) found the read that lowers Q upset by every strike on xsaa_xb from the 90% point to 100 ps after it (5 strikes), and by none on xsaa_x and xsab_x.

A resolved latch holds its nodes only with its own devices. At ss, 1.08 V, 125 C (a DC operating point of single devices) the 1.0/0.5 um latch PMOS gave 33 uA and the 1.6/0.32 um latch NMOS with the 1.5 um tail 0.17 mA, against the 0.27 mA peak of a 100 fC strike. The latch devices were redrawn short and wide at the same gate areas, so the threshold mismatch stays: NMOS 3.9/0.13 um and PMOS 3.85/0.13 um, two fingers each with the latch node on the shared middle stripe. They give 0.25 mA with the tail and 0.45 mA. A scratch copy of the extracted read path with these sizes gave no upset in 64 strikes on the four latch nodes every 25 ps at ss. Drawn and extracted, the strike bench gave no upset at any of the five corners (328 strikes each, signoff sim at commits 0c34949 and 09db309), and a latch-node strike moved Q by at most 2 ps (sf). With the latch nodes struck every 25 ps (latchstep=25e-12) at ss_1p08V_125C it gave no upset in 360 strikes, and the latch-node strikes moved Q by less than 0.01 ps. The tail and the SAE devices were not changed, so the SAE gate area stays at 1.27 um2 for each amplifier. Each latch node gained about 1.5 fF of wiring and 0.59 um2 of drain junction, and the overlap capacitance of devices 2.4 and 3.9 times wider. The price shows on the data lines, which carry the latch nodes until SAE rises: the sense margin at ss_1p08V_125C (model_read) fell from 226 mV (the CI run of f4f19ad, and a scratch copy of the run below with the extracted read path of 99a06f6) to 192 mV (signoff sim at commit 0c34949), still above 150 mV. The penalty at ss went from 184.5 ps to 187.7 ps (signoff/readpath.toml), and the offset sigma at tt over 50 samples is 8.0 mV for SA_A and 7.4 mV for SA_B (schematic), against 11.4 mV and 7.2 mV before.

Scratch copies of model_read with the latch devices resized in the new extraction (wiring unchanged, junctions scaled with width) show where the capacitance sits. At 0.2 um length and the same gate areas (NMOS 2.6 um, PMOS 2.5 um) the margin was 206 mV, with only the NMOS at 0.2 um 200 mV, and with only the PMOS at 0.2 um 197 mV. The 2.5/0.2 um PMOS gives 0.18 mA at ss, below the strike's peak, and none of these was struck or drawn.

Settle figure that voided the strike row
----------------------------------------

The first version of the strike bench's DICE settle figure printed an error line when any node was still off its word at the end of a run. At ss_1p08V_125C on the read path of commit 99a06f6 that was so after 11 strike runs, and signoff voided the whole run, so the strike row was not judged at all. The next version printed a settle time of 1e12 ps for such a run, because the search for the first time point after the last one off the word found none. The bench now cuts the settle time of such a run at the end of the run, so the figure is then a lower bound, and prints the count of such runs as dice_unsettled_runs. A third fault showed in the CI run of commit 57b0fb2: a run whose DICE never left its word took its settle time from time zero, so latch_strike_settle_ps read -5,449 ps at ss, the distance from time zero to the next rising edge. Such a run now holds its word from the strike on, and the strike bench at the five corners (signoff sim after the change) gave the same upsets, delays and dice_settle_ps, with latch_strike_settle_ps at -923 ps at ss, -1,476 ps at sf, -1,649 ps at tt, -1,610 ps at fs and -1,841 ps at ff.

DICE nodes off their word after hold strikes
--------------------------------------------

The settle figure of the strike bench stays positive after the latch fix (signoff sim at commit 09db309): the DICE held its word on all four nodes again 1,904 ps after the next rising edge at ss_1p08V_125C, 1,564 ps at sf_1p08V_m40C, 1,178 ps at tt_1p20V_27C, 929 ps at fs_1p32V_125C and 463 ps at ff_1p32V_m40C. The worst cases are the hold strikes on N0 to N3, placed 0.55 ns and 0.3 ns before a rising edge, and a struck node recovers slowly through its 0.15 um and 0.3 um storage devices (see the note above on a struck DICE node). At ss a strike on N1 at Q's 80% point also left it off its word 316 ps after the next rising edge. Q kept its value in every case. The latch-node strikes alone leave the DICE settled at least 993 ps before the next rising edge at every corner. At ss_1p08V_125C taken to -40 C, the sweep of atb and btb (row strike_ports_cold, 164 strikes, no upset) left a DICE node off its word at the end of the run, 0.35 ns after the next rising edge, after 25 of the 41 runs on atb and 2 of the 41 on btb, all with the strike in the read that lowers Q. The storage devices were not changed.

Model released a late Q early by rounding
-----------------------------------------

The model's strike sweep at tt, run as the model steps of make strike-sweep on commit 99a06f6 with a strike delay of 42.498 ps, counted 18 upsets for the DICE-node class where the same strikes had been late reads before. A late Q is released by an event that waits until q_release, and the wait is rounded to the 1 ps precision, so with a delay that was not a whole number of picoseconds the event could fire just before q_release, and the release test then kept the old word. The release now takes the time at which the wait ends.


Compact read path no faster than the long row
---------------------------------------------

The first compact floor plan of the read path (three rows of two mirrored halves around C1a, C2 and C1b, commit 9d9f77e) extracted 211.5 fF of wiring against 216.2 fF for the long row, and the hardening penalty at ss_1p08V_125C rose from 184.5 ps to 193.6 ps (signoff run signoff/readpath.toml, extracted layout). The DICE nodes cross row 3 on full-width tracks, and the first track order put nodes that move in opposite directions side by side over their whole length (N0 beside N3, N1 beside N2), so their coupling counted about twice. The tracks are now ordered so that no read-path net runs beside one that moves the other way, and the DICE halves sit at the inner edge of their columns. With risers kept apart, the supply stubs replaced by rails and the gate channels closed up (all below), the penalty is 171.0 ps at ss with 182.9 fF of wiring.

Wiring floor of the generated devices
-------------------------------------

The compact floor plan was meant to bring the wiring to about a third of the long row's 216 fF. A Magic extraction (cthresh 0) of the flattened first compact layout, run outside signoff with parts of the wiring left out, gave 68 fF for the placed devices with no wire at all, 122 fF with the second-metal stubs and their vias, 169 fF with the third-metal tracks and 211 fF with the fifth-metal risers. The metal and poly inside the kit's generated devices alone are above the aim, and every terminal takes its own stub, via stack and track. The aim is not met: the drawn read path has 182.9 fF. The same extraction of the railed layout (184.8 fF) gave 83 fF for the devices with their supply rails, 11 fF more for the gate stubs, 20 fF for the source and drain stubs, 31 fF for the tracks and 40 fF for the risers. Reaching it would need shared diffusion and first-metal wiring between neighbouring devices, which the generators do not draw.

Riser coupling
--------------

A second riser for each DICE node, from the port rows straight up to C1a and down to C1b, shortened their tracks in row 1 but raised the wiring on N0 from 15.5 fF to 18.8 fF, and the penalty at ss to 205.9 ps, over the 200 ps limit (signoff run signoff/readpath.toml, extracted layout, not committed). The new riser ran over C2 beside other risers 0.6 um away. Each node keeps one riser, and risers that run side by side over more than one row pair now keep 1.3 um apart, which took the penalty at ss from 186.8 ps to 185.4 ps.

Gate stub against a clamp tie
-----------------------------

With the gate tracks 0.76 um from the row edge, a PMOS gate stub that ran on 0.15 um past the lowest track of row 2 came 0.105 um from the second-metal tie of an NMOS clamp below it, and DRC reported M2.b (0.21 um). The gate tracks were first moved to 0.9 um from either row edge, which cost 0.28 um of height a row and lengthened every gate stub and riser. They are back at 0.76 um: a gate whose stub would pass a clamp tie of the facing row takes no outermost track, and the layout script stops if one does. With the rows closed up again, the penalty at ss went from 173.5 ps to 171.0 ps and the wiring from 184.8 fF to 182.9 fF (signoff run signoff/readpath.toml, extracted layout).

Stale layout judged after a script error
----------------------------------------

A Tcl error in layout/readpath.tcl (a track table with an unbalanced brace) stopped Magic before it wrote anything, but Magic still ended with status 0 and the previous build/layout/readpath.mag stayed in place. make found the file and signoff judged the earlier layout. The layout target now deletes the layout before it runs Magic, so a script that stops leaves no layout and make fails.

Supply stubs beside drain stubs
-------------------------------

Every source on VDD or VSS first took its own second-metal stub to a supply track over its row. In a multi-finger device those stubs run beside the drain stubs of the same device over most of the finger, and the supply tracks were the first tracks over each row, so every riser between a row's source and drain tracks had to step over them. Moving the supply tracks to the outer edge of each row took the penalty at ss from 185.4 ps to 176.1 ps and the wiring from 192.9 fF to 187.2 fF (signoff run signoff/readpath.toml, extracted layout). Replacing the supply stubs and tracks by first-metal rails beyond each row, which every supply source and tap reaches along its own stripe, took them to 173.5 ps and 184.8 fF. The clamp ties then lost the via that the supply stub had given their source, and LVS found the clamp gates open until the tie got its own via.

Penalty over its budget with the two-finger latch
-------------------------------------------------

With the sense-amplifier latch pairs drawn as two-finger minimum-length devices (commit 9ec0a31), the penalty was 169.5 ps at ss_1p08V_125C and 180.2 ps at ss_1p08V_125C_bcs, against the budget of 160 ps and 170 ps. The rising Q set both: its DICE node was 59 ps behind the reference latch node and C1 took 96 ps. A screen that scaled the extracted capacitance of single nets in scratch copies of the penalty deck at ss showed where the time went: halving the wiring of AT and BT took 17 ps from the penalty, of the latch nodes 11 ps, and removing that of Q 17 ps. The fixes below were drawn and run one after the other (penalty bench, signoff sim at both corners, extracted layout).

.. list-table::
   :header-rows: 1

   * - Layout
     - ss (ps)
     - ss, bcs (ps)
   * - two-finger latch, as drawn before
     - 169.5
     - 180.2
   * - Q keeper with its output pair beside C2, AT (BT) output pair beside its port inverter (commit f988422)
     - 163.9
     - 174.3
   * - N0 and N2 on the middle stripe of the port pull-up, C1a, C1b and Q on the middle stripe of their output devices, C1 data NMOS 2.2 um in two fingers (not committed)
     - 159.7
     - 170.0
   * - the same with the C1 data NMOS at 2.6 um (commit ebe72ca)
     - 148.6
     - 158.8

A switching node that takes the two outer stripes of a two-finger device carries twice the junction of one on the shared middle stripe, and the Q keeper had drawn Q about 5.7 um past C2.

Supply rails merged by a taller device
--------------------------------------

The C1 data NMOS drawn at 2.6 um in one finger moved the VSS rail of row 1 down onto the VDD rail of row 2, which lies 0.45 um beyond the 3.0 um fingers of C2's enable device. The two rails merged into one shape, so KLayout's DRC found nothing, and signoff stopped at extraction with VDD and VSS shorted. A finger in the NMOS row of row 1 may be at most about 2.2 um wide. The device is drawn as two fingers of 1.3 um.

Keeper clamp beside the tap
---------------------------

The Q keeper, redrawn with its output pair beside C2, first ended its NMOS row in a clamp. A clamp's contact heads are wider than its 0.15 um channel, and at 0.24 um from the tap column the DRC reported Act.b and pSD.d. Each row of the keeper now ends in an enable device, whose diffusion is as wide as its contacts.

Data-line differential under its budget at ss
---------------------------------------------

In the CI run of commit 57b0fb2 the readback's data-line differential at SAE for a read after a read of opposite data was 121 mV at ss_1p08V_125C, against the architecture's 150 mV budget and 156 mV in the CI run of f4f19ad. The sense-amplifier latch devices, redrawn short and wide against the latch-node strike, add junction and overlap capacitance to the latch nodes, which hang on DL and DLB through the isolation devices until SAE rises, so the same bit-line current develops less differential. No row gates the figure, and bit_errors stays 0 at every corner. The offset sigma fell to 7.9 mV in the same run, so the differential is still 15 times the offset sigma, the ratio that the budget stands for. The fix, not made yet, is a shorter latch node (drain area) or a later SAE at ss. The case stands in signoff/pending as sense-budget.

Stretch strike at 200 fC on the sense-amplifier outputs at sf
-------------------------------------------------------------

In the CI run of commit 57b0fb2 the stretch row strike_200fc gave 4 upsets at sf_1p08V_m40C: the strikes on the A and B outputs (at and bt) at their 90% point, in both reads. Q did not cross in either read, so the bench counted a stale word. The likely cause is that a 200 fC strike holds the struck output low past the end of the SAE pulse at sf, so its port never writes and the DICE keeps the old word; the waveforms were not opened to confirm it. The 100 fC row holds at every corner. The stretch row gates nothing and stays unmet.


Hand-kept copies of the results table
-------------------------------------

README.md and doc/datasheet.rst each carried a typed copy of the results table, and the copies drifted. The README's row for the drawn read path alone (signoff/readpath.toml) gave 93.4, 147.9 and 64.5 ps at tt, ss and ff, the same figures as the macro configuration's penalty row at those corners. The report of signoff/readpath.toml in the CI run of 4766314 gives 93.357, 148.063 and 64.862 ps (extracted layout, Gear's method, where the macro configuration integrates with the trapezoidal rule). The table is now doc/results.rst, written by scripts/results.tcl from signoff's report.json and spec/values.csv of a named run, and the datasheet includes it. The generator stops on a report whose figure, limits or pass status disagree with its values or its configuration.

Write margin read low from a ramp
---------------------------------

The first cell bench took the write margin from a transient in which BL fell from VDD to 0 in 20 ns, as the bit-line voltage at which Q and QB crossed. It read 356 mV at tt_1p20V_27C, an 80 ns ramp read 370 mV, and a DC sweep of the same cell reads 378 mV. Near its trip point the cell leaves the stored state slowly, so the bit line runs on past the trip before the nodes cross, and a slower ramp only shrinks the error. The bench now sweeps BL in DC from the stored state, with a node set for the first point, so each point starts from the last one and the flip lands within one 1.1 to 1.3 mV step.

Braces inside a table source
----------------------------

A voltage-controlled source written as ``table {v(step)} = (0, {vdd}) ...`` stopped ngspice with "Missing token", because the parameter braces inside the pairs are taken apart with the expression's own. The tables of the cell bench now run from 0 to 1, and a second source scales them by ``{vdd}``.

A closed lobe measured as zero
------------------------------

The first snm.tcl printed read_snm_mv = 0.00 for a butterfly whose lower lobe has no height, because rounding left the two curves 1e-17 V apart along some lines of slope 1 and that counted as a lobe. A lobe must now exceed 1 uV, so such a curve gives no figure and the run fails.


Model bench runs left going
---------------------------

When a block bench of the model bench failed, the command exited with an error but left the access and energy benches it had started in the background running, each an ngspice run of a few minutes whose result nothing read. The background runs went through a shell whose process id was not kept, and nothing ended them on an error. The bench now keeps the process ids of each shell and of its ngspice, ends both when any step fails, and prints its figures only after every step has passed. Test stop-3 in tests/model.test plants a failing control deck behind a stand-in ngspice and checks that both background runs end.


OE at the end of the SAE pulse came too late at ss
--------------------------------------------------

OE was first made to rise when the first SAE pulse after reset ended, so that both DICE ports had written the word before Q left high impedance. The readback at ss_1p08V_125C (signoff sim at b7ba471) then gave 8 errors: the first read's four bits were still at their preset level at the next rising edge, and each crossed VDD/2 in the following cycle as well. Two causes added up. The flow's final netlist starts the SAE level 0.76 ns after the falling edge at ss, so the pulse ended 2.1 ns into the 2.4 ns low phase. The OE driver had been sized for the 55 fF that its comment gave, while the OE gates of the four read paths are 142 um, 310 fF at tt (measured on the extracted read path), so OE took 1.2 ns from 10% to 90%. OE now rises once the pulse is halfway through, from a tap after the first long stage of the pulse-width chain, and the driver is 12 um and 6 um. In the ctlbuf bench OE then crosses VDD/2 277 ps (ff) to 721 ps (ss) after SAE rises, later than the latest DICE commit after SAE rises that the strike bench found at each corner in the CI run of 4766314 (pulse width less dice_commit_margin_ps, 474 ps at sf, 408 ps at tt), and 699 ps (ss) or more before the next rising edge, with a 10% to 90% rise of 357 ps at ss.


The OE tap lengthened the SAE pulse
-----------------------------------

The first OE gate took the pulse chain's own nodes. On the output of the second long stage it lengthened the SAE pulse by about 130 ps at tt, which moved the strike bench's DICE commit margin from 267 ps to 400 ps. A minimum inverter on the sharp third stage, and later on the first long stage for the halfway tap, still lengthened the pulse by 45 ps at ss. The first long stage is now 0.82 um long in place of 0.90 um, which gives back the pulse widths of before within 2 ps at ss, ff and tt (ctlbuf bench, 1,112 ps at ss).


Subcircuits inside one block file
---------------------------------

ctlbuf was first split into one subcircuit for each line driver, all in spice/ctlbuf.sp, so that the strike bench could use only the four drivers it needs. The macro benches found them, but the strike bench stopped with "unknown subckt: ctlbuf_pre", because signoff includes a block's file only for a cell that a deck instantiates by its listed name. Each driver is now a block of its own file, listed in [library] cells, and ctlbuf instantiates them.


Port buffers of the flow's netlist
----------------------------------

The flow's final netlist buffers every port with sg13g2_buf_1 and adds a two-level clock tree, so at ss the SAE level starts 0.38 ns later after the falling edge than with the Yosys netlist (ctlbuf bench, 982 ps against 599 ps). Turning off the port buffers (DONT_BUFFER_PORTS) was tried in a scratch run of flow/seq_flow.sh. It left a hold slack of -11 ps at the fast corner on WLEN and WE, two clock-gate outputs that the flow's hold repair does not buffer, so the flow keeps its port buffers and the later SAE stands, with the effects given in doc/design_review.rst under case R7.


The flow's netlist slowed the readback
--------------------------------------

With the flow's final netlist of ctrl in every transistor bench, the CI run of 4b312c9 took 35.4 minutes and 246.7 core-minutes, over both limits, where the same design with the Yosys netlist had taken 27.8 to 30.1 minutes and 196.9 to 207.4 core-minutes. The five readback runs grew by about 40%. The flow's netlist has only 4% more devices and 13% more time points, but needs about 40% more Newton iterations (doc/runtime.rst). Scratch runs without the clock tree's dummy loads, the port buffers, the tie cell or the hold-fix delay cell did not bring the iterations down. A scratch run with the seven clock-tree buffers shorted took 2,443 iterations against 3,117, so most of the cost lies in the clock tree's edges. No fix was made, and the CPU total stands in signoff/pending.
