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

``make model-corners`` runs the bench at the five corners and copies the parameter files to model/params/, where ``make march``, ``make seq-bench`` and ``make strike-sweep`` read them. The figures below come from that run (JOBS=2) on the tree of commit 4b312c9, with the compact read path extracted from its layout, the flow's final netlist of ctrl, the rest schematic, and the trapezoidal rule.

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
     - 3.046
     - 3.017
     - 0.97%
     - 2.18
     - 2.30
     - 5.30%
   * - ss_1p08V_125C
     - 3.681
     - 3.670
     - 0.29%
     - 1.72
     - not simulated
     - 
   * - ff_1p32V_m40C
     - 2.701
     - 2.690
     - 0.39%
     - 2.66
     - not simulated
     - 
   * - sf_1p08V_m40C
     - 3.252
     - 3.316
     - 1.91%
     - 1.76
     - not simulated
     - 
   * - fs_1p32V_125C
     - 3.004
     - 2.910
     - 3.23%
     - 2.64
     - not simulated
     - 

The model lies within 94 ps of the transistors: 11 to 94 ps late at tt, ss, ff and fs, and 64 ps early at sf. With the flow's final netlist the control bench gives CLK fall to SAE as 0.623 ns at tt and 0.979 ns at ss, with the estimated line loads. The model's read energy is 5.3% below the energy bench's at tt. That difference was not broken down further.

.. list-table:: Parameters at the five corners (ns and pJ, model/params/)
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - sf
     - fs
   * - T_PRE_OFF
     - 0.476
     - 0.766
     - 0.319
     - 0.612
     - 0.424
   * - T_WL_ON
     - 1.021
     - 1.650
     - 0.677
     - 1.276
     - 0.921
   * - T_WL_OFF
     - 0.667
     - 1.072
     - 0.440
     - 0.843
     - 0.596
   * - T_SAE_ON
     - 0.623
     - 0.979
     - 0.424
     - 0.779
     - 0.562
   * - W_SAE
     - 0.674
     - 1.119
     - 0.447
     - 0.715
     - 0.727
   * - T_PRE_ON
     - 0.802
     - 1.311
     - 0.531
     - 0.935
     - 0.786
   * - T_BL
     - 0.294
     - 0.583
     - 0.169
     - 0.481
     - 0.222
   * - T_WRITE
     - 0.245
     - 0.482
     - 0.122
     - 0.402
     - 0.182
   * - T_SA
     - 0.123
     - 0.209
     - 0.079
     - 0.161
     - 0.107
   * - T_DICE
     - 0.056
     - 0.091
     - 0.036
     - 0.071
     - 0.049
   * - T_C1
     - 0.075
     - 0.117
     - 0.050
     - 0.085
     - 0.073
   * - T_C2
     - 0.086
     - 0.141
     - 0.053
     - 0.116
     - 0.079
   * - E_CTL
     - 0.445
     - 0.378
     - 0.516
     - 0.379
     - 0.512
   * - E_ROW
     - 0.099
     - 0.083
     - 0.118
     - 0.083
     - 0.118
   * - E_COLUMN
     - 0.117
     - 0.083
     - 0.144
     - 0.089
     - 0.144
   * - E_SENSE
     - 0.264
     - 0.208
     - 0.327
     - 0.213
     - 0.325
   * - E_WRITE
     - 0.097
     - 0.078
     - 0.120
     - 0.078
     - 0.122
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
