Simulation run time
===================

The whole macro on transistors (about 3,000 PSP devices, with the sequencer as kit cells) was timed at ss_1p08V_125C before the other macro benches were written. The run simulated 14 clock cycles (two in reset, two idle and ten accesses: writes and reads that change row and column) and the closing edge, 60 ns in all, with ``signoff sim`` on one thread and the project's solver option (KLU).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - elapsed time of the run
     - 101 s
   * - ngspice transient iterations
     - 5,016 (about 330 a cycle)
   * - share of the time spent evaluating devices
     - 92%
   * - core-seconds per 4 ns cycle
     - 6.8

With a 20 ps print step, which ngspice also takes as its largest step, the same run took about twice as long. The macro benches therefore use a 200 ps print step, and ngspice's own error control sets the step through every edge.

Expected times
--------------

The readback pattern holds 168 cycles and a closing edge, so one readback run is expected to take about 19 minutes a corner, under the 25 minutes allowed for one run. The other macro benches (access, energy and leakage) take 2 to 3 minutes a corner. The block benches take seconds, except strike at about 3.5 minutes a charge and corner.

.. list-table::
   :header-rows: 1

   * - Part of a CI run
     - Core-minutes (estimate)
   * - readback, five corners
     - 96
   * - access, energy and leakage, at the corners of their rows
     - 30
   * - strike, two charges, five corners
     - 35
   * - penalty, five corners, and offset, 50 samples at tt
     - 5
   * - build and Tcl tests
     - 1
   * - total
     - about 167, within the 200 core-minutes allowed

Measured times
--------------

Two runs of ``.ci/run`` in fresh clones on eight cores took 33.4 and 35.8 minutes. Their runs added up to about 206 and 230 core-minutes, taken from the times of each run's files, which is over the 200 core-minutes allowed. The five readback runs shared the eight cores with the other benches and took 28 to 36 minutes each. That is longer than the 19 minutes that the rate of a run on its own gives, and over the 25 minutes budgeted for one run. The pattern is not shortened. Gear integration, which the fs corner needs, is slower than the trapezoidal rule that the ten-cycle timing used.

The elapsed time of each configuration is printed by ``make test``. ``.ci/run`` ends with the elapsed time of the whole run and the CPU time (user and system) of every program it ran, in core-minutes, taken from the shell's times of its finished children.

Run with the drawn read path
----------------------------

The CI run of commit 9642393 in a fresh clone on eight cores took 14 s for signoff/readpath.toml and 2,042 s (34 minutes) for signoff/vouchram.toml, about 35 minutes in all with the build and the tests. Its spec check took 2,018 s. The read path is now simulated from its extraction, with 190 fF of wiring, and the strike bench makes 148 runs of two strikes at each charge and corner, about 10 minutes a run. The readback stays the longest run, at one run a corner. The run shared the machine with other simulations for about its first ten minutes, so the times are an upper bound. The whole run is at the 35 minutes allowed and over the 200 core-minutes, which the readback and the ten strike runs make up between them. A second run, of commit 060610f, was not seen to its end.

The CI run of commit 3d33e00 in a fresh clone beside the shared folder, with an empty HOME, on eight cores and with nothing else running, took 13 s for signoff/readpath.toml and 2,039 s for signoff/vouchram.toml (spec check 2,012 s, planted faults 26 s), 2,059 s (34.3 minutes) in all with the build and the tests. It adds the row strike_ports_cold, two sweep runs of about 3 minutes. The readback stays the longest run. Its time a corner, from the times of each run's deck and log in that run, while it shared the eight cores with the other benches:

.. list-table::
   :header-rows: 1

   * - Corner
     - Readback run time
   * - tt_1p20V_27C
     - 1,632 s
   * - ss_1p08V_125C
     - 1,474 s
   * - ff_1p32V_m40C
     - 1,717 s
   * - sf_1p08V_m40C
     - 1,639 s
   * - fs_1p32V_125C
     - 1,621 s

The five readback runs start together and end within 25 to 29 minutes, so they set the length of the whole run. A second run of the same design, of commit 2026ae5 (comments and notes only), took 2,082 s for signoff/vouchram.toml and 2,105 s in all, 5 s over the 35 minutes allowed, so the CI time sits at its limit.

Run with the model and the sequencer's flow
-------------------------------------------

The model bench (three corners), the sequencer's benches and flow, the sense-margin row and two more planted faults add about 20 core-minutes to a CI run. Three changes were made to hold the run near its time:

- The strike bench lets its time step grow to 100 ps between edges, where it was held at its 20 ps print step. Two strike runs at tt started together gave 412 s with the new limit and 626 s with the old one, with no upset either way and the worst strike delay at 41 ps in place of 38 ps. The same change moved one marginal strike of the stretch row strike_200fc: at ss it now leaves a stale word (1 upset), where the 20 ps run gave none.
- The model bench runs the energy bench only at typical, where the read energy is specified.
- The model bench starts the access and energy benches in the background, beside its block benches and the model, so a model run takes about 4 minutes at its corner.

The strike bench's latch-node strikes add 16 runs to its 148, and its runs end at 10.2 ns in place of 9.6 ns so that the DICE settle figure reaches the third rising edge. The latch nodes are struck at four times a read, because a resolved latch restores a constant current once its nodes are at the rails (doc/failures.rst). Run with signoff sim at commit 0c34949, three at a time beside other simulations on the machine, the 100 fC runs took 7.4 minutes (ss) to 8.1 minutes (fs).

signoff starts the rows in the order of the configuration, so the readback runs start first and the model's rows last. In the CI run of commit f4f19ad, in a fresh clone beside the shared folder with an empty HOME, on eight cores, signoff/readpath.toml took 20 s and signoff/vouchram.toml 2,303 s (spec check 2,260 s, planted faults 42 s), 2,334 s (38.9 minutes) in all. The readback runs took 31.5 minutes (ss) to 37.0 minutes (ff) beside the other benches, against 25 to 29 minutes in the run of 3d33e00 with the same readback deck. Every other bench ended before the last readback, so the readback alone sets the length of the run. The run is over the 35 minutes allowed, and the case stands in signoff/pending as ci-time. The CI run of commit 0719df0 took 2,306 s in all (signoff/vouchram.toml 2,281 s), with its readback runs at 30.7 to 36.7 minutes. An earlier run of commit 6c2ef2e, whose model bench ran its transistor benches one after the other, took 2,571 s.

.. list-table:: Times in the CI run of f4f19ad
   :header-rows: 1

   * - Part
     - Time
   * - readback, five corners at once
     - 31.5 to 37.0 minutes each
   * - strike, ten runs (two charges, five corners), three at a time beside the readback
     - 7.5 to 10.1 minutes each
   * - model, tt, ss and ff
     - 3.3 to 4.1 minutes each
   * - seq_flow
     - under 1 minute
   * - planted faults
     - 42 s

Integration method
------------------

The configuration integrates with gear (``klu method=gear``), because the trapezoidal rule once stopped the readback at fs before the array was preset (doc/failures.rst). The trapezoidal rule was tried again with ngspice's default tolerances, in a scratch copy of signoff/vouchram.toml that differs only in its [spice] options (``klu method=trap``). Every run below is a ``signoff sim`` run with one thread, on eight cores shared with five to seven other ngspice runs, with the read path extracted from its layout and the rest as schematic. The trapezoidal runs of the readback at ff and fs were made on the tree of commit 99a06f6, every other run on the trees of commit 31b049f and its successors on this branch, whose circuits differ from it only in the supply pins of ctlbuf and colmux, all tied to VDD.

No run stopped. The readback at ff_1p32V_m40C and fs_1p32V_125C was run with both methods, two corners at once for each method, and the whole pattern of 168 cycles was read back without a bit error:

.. list-table:: Readback with gear and with the trapezoidal rule
   :header-rows: 1

   * - Figure
     - ff, gear
     - ff, trap
     - fs, gear
     - fs, trap
   * - run time
     - 1,812 s
     - 1,393 s
     - 1,696 s
     - 1,357 s
   * - accepted time points (a cycle)
     - 15,390 (90)
     - 11,828 (70)
     - 14,991 (88)
     - 11,009 (65)
   * - bit_errors
     - 0
     - 0
     - 0
     - 0
   * - q_margin_mv
     - 660.0
     - 660.0
     - 660.0
     - 659.9
   * - pre_wl_ps
     - 349.0
     - 350.0
     - 490.2
     - 497.8
   * - sae_pre_ps
     - 106.5
     - 93.9
     - 212.5
     - 212.5
   * - wl_pre_ps
     - 104.5
     - 102.6
     - 205.3
     - 208.7
   * - sa_reset_pre_ps
     - 1,605.7
     - 1,561.2
     - 1,205.7
     - 1,169.3
   * - sa_diff_mv
     - 1,070.8
     - 1,066.3
     - 601.9
     - 597.7

The two trapezoidal runs used 2,721 s of user time against 3,426 s for the two gear runs, 1.26 times less, because gear takes about 30% more time points. Most edges stay within 10 ps, but SAE fall to PRE_N fall at ff moves 12.6 ps closer (93.9 ps against the 50 ps rule), and the sense-amplifier reset margin moves 36 to 45 ps, both more than the 20 ps seen in the ten-cycle timing. The readback at the other three corners with the trapezoidal rule gave no bit error either, tt alone in 1,345 s and ss and sf together in 1,263 s and 1,332 s. Over the five corners its least edge margin is 93.9 ps (SAE fall to PRE_N fall at ff) and its least data-line differential 154.1 mV (ss), where the CI run of f4f19ad with gear gave 104 ps (WL fall to PRE_N fall at ff) and 156 mV (ss).

.. list-table:: Short benches with the trapezoidal rule
   :header-rows: 1

   * - Bench
     - Corners
     - Trapezoidal rule
     - Gear
   * - penalty
     - tt, ss, ff, sf, fs
     - 116.8, 184.3, 80.4, 153.0, 111.0 ps
     - 117.0, 184.5, 80.9, 153.2, 111.1 ps (CI run of f4f19ad)
   * - model_read
     - tt, ss, ff, sf, fs
     - 423, 226, 762, 275, 538 mV
     - the same (CI run of f4f19ad)
   * - access
     - ss
     - 3.317 ns, CLK fall to SAE 0.660 ns
     - 3.31 ns, 0.668 ns (CI run of f4f19ad)
   * - access
     - fs
     - 2.723 ns
     - not run
   * - energy
     - tt
     - 2.505 pJ in 152 s
     - 2.476 pJ in 177 s, and 2.472 pJ at reltol 1e-4 in 352 s
   * - leakage
     - tt at 27 C, ff at 125 C
     - 0.047 uA, 7.96 uA
     - 0.048 uA, 7.96 uA (CI run of f4f19ad)
   * - offset, 5 samples
     - tt
     - 13.2 mV and 11.6 mV sigma
     - not run with 5 samples
   * - strike, 100 fC
     - fs
     - 0 upsets in 296 strikes, delay at most 30.7 ps, in 344 s
     - 0 upsets (CI run of f4f19ad)
   * - strike, 100 fC
     - ss
     - 0 upsets in 296 strikes, delay at most 547.2 ps, hold-strike delay 51.7 ps, Q margin when due 496.4 mV, DICE commit margin 49.5 ps, in 349 s
     - 0 upsets, 539.2 ps, 38.2 ps, 499.9 mV, 253.4 ps, in 407 s
   * - strike_sweep, atb and btb at -40 C
     - ss
     - 0 upsets in 164 strikes, delay at most 508.1 ps
     - 0 upsets in 164 strikes (CI run of f4f19ad)
   * - model, access error
     - ff, ss
     - 1.87% and 3.02% (transistors 2.531 ns and 3.317 ns)
     - 1.32% and 2.72% (CI run of f4f19ad)

The strike bench ran with the new supply pins from a scratch copy of bench/strike.sp. The trapezoidal rule puts the read energy 1.3% above the gear run at reltol 1e-4, while the gear run at default tolerances lies 0.2% from it. The difference sits in the read paths (1,411.5 fJ against 1,378.3 fJ).

The time points of the same four runs, counted from the waveform file that the readback writes at every accepted point, bunch at the two clock edges. With gear at ff, 31 of the 90 points a cycle fall in the 0.8 ns after the CLK rise and 38 in the 0.8 ns after the CLK fall (SAE and the precharge). The quietest part of the cycle, 2.8 ns to 3.6 ns after the rise, takes 2 points every 0.4 ns, the rate that the 200 ps print step sets as the largest step. The trapezoidal rule takes fewer points at both edges (20 and 28 at ff) and as many in the quiet part. The time is therefore spent at the edges, where the step follows the switching devices. No lever on the clock drive, the saved vectors or the blocks that do not switch was measured.

With the trapezoidal rule every bench run here completed at the corners given, with the verdicts of gear. It saves about a fifth of the readback's time (1,393 s against 1,812 s at ff, the longest run), and the readback sets the length of a CI run, so signoff/vouchram.toml now integrates with the trapezoidal rule at ngspice's default tolerances. signoff/readpath.toml keeps gear, because its three penalty runs take seconds. The rule moves figures that gate no row: the DICE commit margin after a struck sense-amplifier output at ss fell from 253.4 ps to 49.5 ps, the hold-strike delay at ss grew by 13.5 ps, SAE fall to PRE_N fall at ff came 12.6 ps closer, and the read energy rose 1.3% above a run at tighter tolerance. The same strike run with gear at reltol 1e-4 (779 s) gave 0 upsets, 539.1 ps, a hold-strike delay of 37.0 ps, 507.0 mV and a commit margin of 150.3 ps, so the commit margin moves with the tolerance under either method, and it is read as an estimate.

With the compact read path and the two-finger latch, the strike bench with the trapezoidal rule (signoff sim of the tree of commit 2a6f8c2, three corners at a time beside two other runs) gave no upset in 328 strikes at each of the five corners and took about 6.3 minutes a corner, and the model bench at tt gave an access error of 2.03%.

Run with the compact read path and the trapezoidal rule
-------------------------------------------------------

The CI run of commit 57b0fb2, in a fresh clone beside the shared folder with an empty HOME, on eight cores and with nothing else running, took 16 s for signoff/readpath.toml and 1,643 s for signoff/vouchram.toml (planted faults 40 s), 1,668 s (27.8 minutes) in all. ``.ci/run`` gave its CPU total as 196.9 core-minutes (user 196.2, system 0.6), within the 200 allowed by a small margin. The times of each run, from the times of its deck and log:

.. list-table:: Times in the CI run of 57b0fb2
   :header-rows: 1

   * - Part
     - Time
   * - readback, five corners at once
     - 1,241 s (ss) to 1,372 s (ff)
   * - strike, ten runs (two charges, five corners), three at a time beside the readback
     - 383 s to 435 s each
   * - access at ss, energy at tt, leakage at tt and ff
     - 124 s to 185 s each
   * - strike_ports_cold, two runs
     - about 100 s each
   * - penalty, five corners, and model_read, five corners
     - 10 s to 16 s each

The readback runs start first and still set the length of the run, and every other row ends before the last of them. On a machine with two cores the same CPU total would take at least 99 minutes, inside CI's 120 minutes. A second CI run, of commit 4766314 (the same circuits, a mended settle figure in the strike bench), started from the session's shell with its environment, took 1,805 s (30.1 minutes) and 207.4 core-minutes, with readback runs of 1,292 s to 1,428 s. The CPU total therefore sits at its limit and passes it by 4% on a slower run; it stands in signoff/pending as ci-time.

Trimming the CPU total
----------------------

The readback and the strike bench take most of a CI run, so each was timed with ngspice run by hand on copies of the decks and netlists of the CI run of 4766314, one thread a run unless said otherwise, beside three to five other runs on the machine.

.. list-table:: Scratch runs against the CPU total
   :header-rows: 1

   * - Change
     - Run
     - Effect
     - Taken
   * - the strike bench's column without the ctlbuf drivers it leaves unloaded (WLEN, WE, CS1 to CS3, WD0 to WD3), 44 of its 287 devices
     - strike at tt, 100 fC, whole bench
     - 416 s against 480 s, every printed figure the same to six digits
     - yes, the bench now instantiates the PRE_N, SAE, CS0 and OE drivers only
   * - largest step 200 ps in the strike bench, in place of 100 ps
     - strike at tt, 100 fC, whole bench
     - 448 s against 416 s, and the hold disturbance of Q moved from 133 mV to 113 mV
     - no
   * - reltol 2e-3, or a largest step of 1 ns, in the readback
     - first 100 ns of the readback at tt, eight threads
     - 9% and 7% fewer transient iterations
     - no, since the benches keep ngspice's default tolerances
   * - abstol 1e-10, vntol 1e-5 or rshunt 1e12 in the readback
     - first 100 ns of the readback at tt
     - at most 2% fewer transient iterations
     - no
   * - inputs changing at the falling edge, 2.4 ns before the rising edge
     - first 100 ns of the readback at tt
     - 10% fewer time points and 11% less time
     - no, since the benches apply the datasheet's 2.0 ns setup

The flow's final netlist of ctrl has 876 transistors against the Yosys netlist's 726, about 4% more devices in every macro bench. The cell bench adds 100 runs of about 2 core-seconds each. `make build` now runs the OpenROAD flow up to its final netlist, about 1 core-minute.

Run with the flow's netlist of ctrl
-----------------------------------

The CI run of commit 4b312c9, in a fresh clone beside the shared folder with an empty HOME, on eight cores with nothing else running, took 14 s for signoff/readpath.toml and 2,044 s for signoff/vouchram.toml (spec check 1,986 s, planted faults 58 s), 2,126 s (35.4 minutes) in all, and ``.ci/run`` gave its CPU total as 246.7 core-minutes. Both are over the 35 minutes and 200 core-minutes allowed, and stand in signoff/pending as ci-time.

.. list-table:: Times in the CI run of 4b312c9
   :header-rows: 1

   * - Part
     - Time
   * - readback, five corners at once
     - 1,618 s (ss) to 1,984 s (fs) each
   * - strike, ten runs (two charges, five corners)
     - 3,834 s in all, about 383 s each
   * - model, tt, ss and ff, each with its own background runs
     - 677 s in all
   * - cell, 100 runs
     - a few seconds each
   * - planted faults
     - 58 s

The readback runs took 1,241 s to 1,428 s in the CI runs of 57b0fb2 and 4766314, so the flow's final netlist of ctrl costs the readback about 40%, far more than its 4% more devices. The first 40 ns of the readback at tt, run by hand from the run's own deck with each netlist of ctrl, one thread a run and two at a time, took 3,117 transient iterations, 91 of 652 time points rejected, and 138 s with the flow's netlist, against 2,231 iterations, 35 rejected points and 109 s with the Yosys netlist. The flow's netlist takes only 13% more time points, so most of the cost is in more Newton iterations a point. Removing the clock tree's dummy loads, shorting the input buffers or the output buffers, replacing the tie cell by VDD or the hold-fix delay cell by a buffer, each in a scratch copy, left the iterations between 3,047 and 3,118. Shorting the seven buffers of the clock tree brought them down to 2,443 (51 rejected points, 118 s), so most of the extra cost comes from the clock tree's edges. No change to the flow's clock tree was tried. The strike bench, which has no sequencer netlist, took 383 s a run on average, against 383 s to 435 s in the CI run of 57b0fb2 before its unused drivers were removed, so the 13% saved in the scratch run was not seen beside the longer readback runs.

A second CI run, of commit 18f8cf6 (the same circuits and benches, with comment lines and scripts changed), took 20 s for signoff/readpath.toml and 1,927 s for signoff/vouchram.toml, 1,997 s (33.3 minutes) in all, and 234.0 core-minutes, with readback runs of 1,565 s (ss) to 1,867 s (fs) and the same figures. The time is within its limit and the CPU total is not.
