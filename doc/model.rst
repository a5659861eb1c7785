Real-number model
=================

model/vouchram.sv holds ``vouchram_model``, the macro below the sequencer, and ``vouchram``, which wraps it with ctrl on the macro ports. The model is driven by ctrl's outputs, holds the 64 words, and carries every analog delay and energy as a real parameter. ctrl moves its outputs at the clock edges without delay, so each delay is counted from the ctrl edge that starts it.

Equations
---------

A read that starts at a rising edge of CLK with high time t\ :sub:`high` delivers Q at

    t\ :sub:`access` = t\ :sub:`high` + T_SAE_ON + T_SA + T_DICE + T_C1 + T_C2

The sense amplifiers resolve to the stored word only if the word line of the access was open for at least T_BL before SAE reached them, counted up to the earlier of word-line close and SAE. Otherwise the word is unknown. The DICE takes the word T_SA + T_DICE after SAE, and only if that is before the SAE pulse ends (W_SAE), so a slow commit leaves the old word. A write takes effect only if the word line stays open for T_WRITE. Q is high impedance while OE is low.

Each read adds E_CTL + E_ROW + 4 (E_COLUMN + E_SENSE) to the energy, and E_Q for every Q bit that rises. Each write adds E_CTL + E_ROW + 4 E_WRITE.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - From
     - Meaning
   * - T_PRE_OFF, T_PRE_ON
     - bench/model_control.sp
     - CLK rise to precharge off, CLK fall to precharge on, at the columns
   * - T_WL_ON, T_WL_OFF
     - bench/model_control.sp
     - CLK rise to the local word line rising, CLK fall to it falling
   * - T_SAE_ON, W_SAE
     - bench/model_control.sp
     - CLK fall to SAE at the read paths, and the SAE pulse width
   * - T_BL
     - bench/model_read.sp
     - word line to a 150 mV data-line differential (ten times the offset budget)
   * - T_SA, T_DICE, T_C1, T_C2
     - bench/model_read.sp
     - SAE to the resolved sense-amplifier output, on to N0 and N2, to the stage-1 outputs, and to Q at VDD/2 into 20 fF
   * - T_WRITE
     - bench/model_read.sp
     - word line to the written cell crossing VDD/2
   * - E_CTL, E_ROW
     - bench/model_control.sp
     - ctlbuf and rowdec supply energy over one read cycle
   * - E_COLUMN, E_SENSE, E_WRITE, E_Q
     - bench/model_read.sp
     - one bit's column and data-line precharge, one read path without its Q load, one write, and C\ :sub:`Q` VDD\ :sup:`2`

Each stage delay is the slower of the two sense amplifiers and of a read of 1 and a read of 0, so the sum is a little above the slower SAE-to-Q path of the bench. The control bench runs ctrl as kit cells with ctlbuf and rowdec, the line loads of the four bits as estimated in ctlbuf, and the word line with its four cells. The read bench runs one read path, extracted from its layout under signoff, on two columns of 16 cells with a write driver, and places SAE at the word-line-to-SAE time of the access bench's clock, which the command takes from the control bench.

Model bench
-----------

The command bench ``model`` (scripts/model.tcl) runs at its corner. It simulates the two block benches through the corner's header and netlist, writes vouchram_params.svh, runs the model in Icarus on the patterns of the access and energy benches (bench/model_tb.sv), simulates the transistor access bench, and prints model_access_ns, transistor_access_ns and access_error_pct. At typical, where the read energy is specified, it also simulates the energy bench and prints model_read_pj, transistor_read_pj and energy_error_pct. Elsewhere it prints the model's read energy alone, to keep CI within its time. Nothing is shared with the other benches of the run.

``make model-corners`` runs the bench at the five corners and copies the parameter files to model/params/, where ``make march``, ``make seq-bench`` and ``make strike-sweep`` read them. The figures below come from that run (JOBS=2) on the tree of commit 9f4edbd, with the compact read path extracted from its layout and the rest schematic, and the trapezoidal rule.

.. list-table:: Model against the transistors (make model-corners)
   :header-rows: 1

   * - Corner
     - Model access (ns)
     - Transistor access (ns)
     - Error
     - Model read energy (pJ)
     - Transistor read energy (pJ)
     - Error
   * - tt_1p20V_27C
     - 2.713
     - 2.781
     - 2.43%
     - 2.17
     - 2.32
     - 6.34%
   * - ss_1p08V_125C
     - 3.158
     - 3.251
     - 2.87%
     - 1.71
     - not simulated
     - 
   * - ff_1p32V_m40C
     - 2.472
     - 2.508
     - 1.42%
     - 2.65
     - not simulated
     - 
   * - sf_1p08V_m40C
     - 2.912
     - 2.991
     - 2.64%
     - 1.75
     - not simulated
     - 
   * - fs_1p32V_125C
     - 2.641
     - 2.669
     - 1.06%
     - 2.64
     - not simulated
     - 

The model is early by 28 to 93 ps. Most of it is CLK to SAE, which the control bench gives as 0.380 ns at tt and 0.602 ns at ss with the estimated line loads, where the access bench, with the four read paths on the line, gives 0.419 ns and 0.668 ns (bench/readwave.sp at tt and ss, make plots). The model's read energy is 6 to 7% below the energy bench's. That difference was not broken down further.

.. list-table:: Parameters at the five corners (ns and pJ, model/params/)
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - sf
     - fs
   * - T_PRE_OFF
     - 0.278
     - 0.455
     - 0.180
     - 0.363
     - 0.243
   * - T_WL_ON
     - 0.823
     - 1.339
     - 0.539
     - 1.028
     - 0.742
   * - T_WL_OFF
     - 0.465
     - 0.755
     - 0.296
     - 0.595
     - 0.407
   * - T_SAE_ON
     - 0.380
     - 0.602
     - 0.254
     - 0.484
     - 0.337
   * - W_SAE
     - 0.662
     - 1.097
     - 0.439
     - 0.699
     - 0.716
   * - T_PRE_ON
     - 0.597
     - 0.991
     - 0.387
     - 0.680
     - 0.596
   * - T_BL
     - 0.306
     - 0.597
     - 0.177
     - 0.486
     - 0.238
   * - T_WRITE
     - 0.263
     - 0.512
     - 0.134
     - 0.426
     - 0.198
   * - T_SA
     - 0.123
     - 0.223
     - 0.077
     - 0.160
     - 0.108
   * - T_DICE
     - 0.059
     - 0.097
     - 0.038
     - 0.074
     - 0.051
   * - T_C1
     - 0.083
     - 0.132
     - 0.055
     - 0.094
     - 0.080
   * - T_C2
     - 0.101
     - 0.166
     - 0.063
     - 0.131
     - 0.095
   * - E_CTL
     - 0.439
     - 0.370
     - 0.509
     - 0.374
     - 0.507
   * - E_ROW
     - 0.099
     - 0.083
     - 0.118
     - 0.083
     - 0.118
   * - E_COLUMN
     - 0.112
     - 0.073
     - 0.137
     - 0.081
     - 0.136
   * - E_SENSE
     - 0.309
     - 0.247
     - 0.390
     - 0.248
     - 0.384
   * - E_WRITE
     - 0.109
     - 0.097
     - 0.128
     - 0.094
     - 0.131
   * - E_Q
     - 0.029
     - 0.023
     - 0.035
     - 0.023
     - 0.035

The least time between the word line and SAE in the macro comes at ss with a 1.6 ns high phase, 1.6 - 1.339 + 0.602 = 0.863 ns, against a T_BL of 0.597 ns. The row sense_margin holds the read bench to a 150 mV differential at a fixed 0.85 ns at every corner.

Logic benches on the model
--------------------------

bench/seq_tb.sv is the self-checking bench of ctrl around the model (row sequencer_bench): directed accesses, 3,000 random accesses from a fixed seed, reads compared with a reference memory at the rising edge after the read, and the edge orders of the access cycle in model time with 50 ps of margin. bench/seq_reset_tb.sv holds the inputs unknown through reset and counts unknown ctrl outputs at every clock edge from the first one after RST_N falls, on the RTL and on the mapped netlist side by side (row sequencer_reset). bench/march_tb.sv runs March C- over the 64 words with backgrounds 0000 and 1111 and prints every failing address.

.. list-table:: Runs on the model/params files of the working tree of 5d80900
   :header-rows: 1

   * - Corner
     - make march
     - make seq-bench
   * - tt_1p20V_27C
     - 0 failures in 640 reads
     - 0 failures in 63,455 checks
   * - ss_1p08V_125C
     - 0 failures in 640 reads
     - 0 failures in 63,455 checks
   * - ff_1p32V_m40C
     - 0 failures in 640 reads
     - 0 failures in 63,455 checks
   * - sf_1p08V_m40C
     - 0 failures in 640 reads
     - 0 failures in 63,455 checks
   * - fs_1p32V_125C
     - 0 failures in 640 reads
     - 0 failures in 63,455 checks

``make seq-reset`` gave 0 unknown outputs in 1,156 checks.
