vouchram datasheet
==================

vouchram is a 64-word by 4-bit single-port SRAM macro for IHP SG13G2 with a strike-hardened read path. Every analog device is an sg13_lv transistor. The macro is specified from 1.08 V to 1.32 V and from -40 C to 125 C, and reads out within 4.0 ns at slow, 1.08 V, 125 C.

Each bit senses its data lines with two latch-type sense amplifiers, which write the two ports of a DICE latch directly. Two stages of OE-gated Muller C-elements drive Q, so a strike on any DICE node or C-element node, or on a resolved sense-amplifier output or latch node, leaves the next stage holding and Q keeps its value. The 256 bits are a 16 x 16 array of 6T cells with four local word lines a row, a static NAND row decoder, precharge and equalise, and a 4:1 column mux. The sequencer (ctrl) is synthesised to sg13g2_stdcell and runs on its own supply, VDDC.

Function
--------

An access starts at the rising edge of CLK, where CEN, WEN, A and D are sampled. With CEN high the macro is deselected and its arrays stay precharged. A write (WEN low) stores D in word A during the high phase. A read (WEN high) opens word A during the high phase, senses it at the falling edge, and drives Q with it through the rest of the cycle. Q is valid at the next rising edge and is held until the next read. Q is high impedance from reset until the first read.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock; an access starts at the rising edge. The pin loads about 60 fF.
   * - RST_N
     - input
     - reset, active low, asserted asynchronously and released synchronously; the first access may start at the third rising edge after release
   * - CEN
     - input
     - chip enable, active low, sampled at the rising edge
   * - WEN
     - input
     - write enable, active low, sampled at the rising edge
   * - A[5:0]
     - input
     - word address; A[5:2] selects the row, A[1:0] the column
   * - D[3:0]
     - input
     - write data, sampled at the rising edge
   * - Q[3:0]
     - output
     - read data, valid at the rising edge after the read, held until the next read, high impedance from reset until the first read
   * - VDD
     - supply
     - array, periphery and read paths
   * - VDDC
     - supply
     - sequencer only, at the VDD voltage
   * - VSS
     - ground
     - common

Timing
------

::

                 |<-------------------- one access --------------------->|
   CLK        ___/''''''''''''''''''''''\________________________________/''''
   CEN WEN A D ==X=== stable ===X============================================X==
   PRE_N       ___/'''''''''''''''''''''''''''\_____________________________/''
   WL          _____/''''''''''''''''''''''''\_______________________________
   SAE         ______________________________/''''''''\______________________
   Q (read)    ===== previous word =================X=== new word ===========

.. list-table:: Timing
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
     - Note
   * - CLK high time
     - 1.6
     - 2.0
     - ns
     - sensing starts at the falling edge, so clock-to-Q grows with the high time
   * - CLK low time
     - 2.4
     -
     - ns
     - SAE pulse, precharge and the reset of the sense amplifiers
   * - input setup to the rising edge
     - 2.0
     -
     - ns
     - the sequencer's flow times inputs arriving up to half a 4 ns period after the previous edge
   * - input hold after the rising edge
     - 0.2
     -
     - ns
     - 5% of the period in the same constraints
   * - clock-to-Q, 20 fF, ss, 1.08 V, 125 C, CLK high 2.0 ns
     -
     - 4.0
     - ns
     - the row access_time; see the table of figures

The benches run CLK at 4 ns with 1.6 ns high (readback, sequencer) and at 4.4 ns with 2.0 ns high (access, strike, model). In the cycle of the first read after reset, Q is driven with the DICE's power-up content for a fraction of a nanosecond before the read word arrives, because ctrl raises OE with SAE (doc/design_review.rst, case 29). Q is right at the rising edge after that read.

.. image:: read_tt_1p20V_27C.png

.. image:: read_ss_1p08V_125C.png

The read waveforms (CLK, SAE, N0, N2, C1a and Q of bit 0) come from bench/readwave.sp, the access bench writing its waveforms, run by ``make plots`` at commit 8352c67 with the compact read path extracted. Q crosses VDD/2 once in each read.

Specification figures
---------------------

Every figure in this table comes from the CI run of commit 57b0fb2 (``.ci/run`` in a fresh clone, ``signoff run signoff/vouchram.toml``, trapezoidal integration). In every transistor bench of the macro the read path is the one extracted from its compact layout, with about 185 fF of wiring, and the rest is schematic with estimated wire loads. The sequencer is simulated as its Yosys-mapped kit cells. The margin is the distance to the limit, so a negative margin is a miss.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 14 12 28

   * - Row
     - Limit
     - Corner
     - Figure
     - Margin
     - Source
   * - readback_typical, bits read wrong
     - 0
     - tt
     - 0
     - met
     - transistors, extracted read path
   * - readback, bits read wrong
     - 0
     - tt, ss, ff, sf, fs
     - 0 at each
     - met
     - transistors, extracted read path
   * - strike, upsets at 100 fC
     - 0
     - tt, ss, ff, sf, fs
     - 0 in 328 strikes at each
     - met
     - transistors, extracted read path
   * - strike_200fc (stretch)
     - 0
     - tt, ss, ff, sf, fs
     - 0, 0, 0, 4, 0
     - missed at sf
     - transistors, extracted read path
   * - access_time
     - 4.0 ns
     - ss
     - 3.25 ns
     - 0.75 ns
     - transistors, extracted read path
   * - hardening_penalty
     - 200 ps
     - tt, ss, ff, sf, fs
     - 93.4, 147.9, 64.5, 127.9, 87.4 ps
     - 52.1 ps at ss
     - transistors, extracted read path
   * - offset_sa_a, sigma
     - 15 mV
     - tt, 50 samples
     - 7.9 mV
     - 7.1 mV
     - schematic, fixed-seed mismatch
   * - offset_sa_b, sigma
     - 15 mV
     - tt, 50 samples
     - 7.3 mV
     - 7.7 mV
     - schematic, fixed-seed mismatch
   * - read_energy
     - 1.2 pJ
     - tt
     - 2.32 pJ
     - -1.12 pJ, missed, out of reach (signoff/pending)
     - transistors, extracted read path
   * - standby_leakage
     - 0.5 uA
     - tt
     - 0.048 uA
     - 0.45 uA
     - transistors, extracted read path
   * - standby_leakage_hot (stretch)
     - 5 uA
     - ff, 1.32 V, 125 C
     - 7.94 uA
     - -2.94 uA, missed
     - transistors, extracted read path
   * - pair_spacing
     - 4 um
     - layout
     - 14.5 um
     - 10.5 um
     - drawn read path
   * - model_access
     - 10%
     - tt, ss, ff
     - 2.43, 2.87, 1.42%
     - 7.1% at ss
     - model against transistors
   * - sequencer_bench, failures
     - 0
     - logic
     - 0 in 63,455 checks
     - met
     - Icarus, RTL ctrl and the model
   * - sequencer_reset, unknown outputs
     - 0
     - logic
     - 0 in 1,156 checks
     - met
     - Icarus, RTL and mapped netlist
   * - sequencer_routing, violations
     - 0
     - flow
     - 0
     - met
     - OpenROAD flow, sg13g2_stdcell
   * - sequencer setup slack, slow and fast
     - 0 ns
     - slow, fast, 5% derate
     - 0.748 ns, 1.069 ns
     - met
     - OpenROAD flow, final database
   * - sequencer hold slack, slow and fast
     - 0 ns
     - slow, fast, 5% derate
     - 0.127 ns, 0.022 ns
     - met
     - OpenROAD flow, final database
   * - strike_ports_cold (the project's row)
     - 0
     - ss at -40 C
     - 0 in 164 strikes on atb and btb
     - met
     - transistors, extracted read path
   * - sense_margin (the project's row)
     - 150 mV
     - tt, ss, ff, sf, fs
     - 441, 231, 927, 275, 633 mV
     - 81 mV at ss
     - transistors, extracted read path

In the same run the readback's edge-order margins were at least 103 ps (WL fall to PRE_N fall at ff) against 50 ps. The data-line differential at SAE for a read after a read of opposite data was at least 121 mV (ss), under the architecture's 150 mV budget, because the data lines carry the wider latch devices of the sense amplifiers until SAE rises; it is 15 times the offset sigma. A strike at 100 fC delayed a read by at most 515 ps (ss), and Q's margin when the read is due was at least 505 mV (ss). CLK fall to SAE was 0.628 ns at ss. The flow's final netlist passed the ctrl bench (555 checks) and the bench around the model (63,455 checks). The drawn read path alone (signoff/readpath.toml) ended SIGNOFF PASS: DRC 0 errors, LVS match of 104 devices and 7 ports, penalty 93.4 ps at tt, 147.9 ps at ss and 64.5 ps at ff. At ss the rising Q has the DICE node 58 ps behind the reference latch node (penalty bench).

The plot below was made by ``make plots`` at commit 8352c67 with the compact read path extracted.

.. image:: penalty_access_corners.png

Planted faults, each a patch applied to a copy, were all caught in the same run: DICE ports at a tenth of their width (hardening_penalty, 865 ps at ss), a redundant pair drawn 1.1 um apart (pair_spacing), SAE firing on writes (sequencer_bench, 3,804 failures) and the BLB-side bit-cell access device ten times too long (sense_margin, 75 mV at ss).

Crossings and mismatch
----------------------

The block benches were run once at four corners past the locked ones (ss at -40 C, ff at 1.08 V and 125 C, ss with bcs passives, ff with wcs passives), by ``make crossings`` at commit 11a1fab. Every row was met there: the penalty was at most 195.0 ps (ss with bcs passives), access at most 3.31 ns, no strike upset at 100 fC, and the offset sigma at most 12.9 mV. With fixed-seed mismatch (``make mismatch``), the worst of 20 penalty samples was 122.9 ps at tt and 194.3 ps at ss (sigma 5.2 ps), and 10 strike samples at each of tt and ss gave no upset. doc/crossings.rst holds the tables. These runs used the strike bench's earlier 20 ps step limit and the long-row read path, and have not been repeated on the compact read path.

Strike hardening
----------------

A strike on a DICE node, on a C-element's output or inner node, or on a resolved sense-amplifier output or latch node leaves the next stage holding. The latch devices of each sense amplifier are drawn short and wide at the gate areas that the offset row sets, so a resolved latch restores 0.45 mA (PMOS) and 0.25 mA (NMOS with the tail) at ss against the 0.27 mA peak of a 100 fC strike. In the transistor strike bench such strikes delay Q by at most 515 ps (ss) and never upset it at 100 fC. After a latch-node strike the DICE is back on its word at least 0.92 ns before the next rising edge (ss, signoff sim of the strike bench after its settle figure was mended). A hold strike on a DICE node can leave that node off its word at the next rising edge, up to 1.44 ns past it (ss), while the other three nodes hold the word and Q stays right. At 200 fC (a stretch row) the strikes on the A and B outputs at their 90% point at sf leave the old word in both reads, 4 of 328 strikes.

The data lines and one sense amplifier before it resolves are not covered. ``make strike-sweep`` sweeps a strike through a whole read on the model (doc/strike_sweep_model.rst), with rule windows from the block benches and the strike delay from the transistor strike bench. A strike on a data line upsets the read from precharge off until SAE, and one on a single resolving sense amplifier leaves the old word, which gives an uncovered window of 2,225 ps at tt and 2,350 ps at ss in a 4.4 ns read cycle with CLK 2.0 ns high. No strike on a covered node upset the model.

Energy and leakage
------------------

The read energy at tt is 2.32 pJ, over the 1.2 pJ limit. It stays in signoff/pending, out of reach of this architecture, with four recorded attempts, the floor of each part and the analysis (doc/failures.rst).

The energy bench feeds every part of the macro from its own supply (bench/energy_top.sp, written by ``scripts/gen_top.tcl -split``), so the parts add up to the read energy. The figures below come from the CI run of commit 57b0fb2, with the read path extracted from its layout and the rest as schematic.

.. list-table:: Read energy at tt by part (energy bench, the read that raises every Q)
   :header-rows: 1

   * - Part
     - Figure
     - Energy (fJ)
   * - four read paths
     - readpath_fj
     - 1,251.2
   * - data-line precharge in the column muxes
     - dlpre_fj
     - 319.6
   * - SAE driver
     - sae_fj
     - 201.3
   * - row decoder
     - rowdec_fj
     - 178.0
   * - PRE_N driver and delay chain
     - pre_n_fj
     - 110.9
   * - array and bit-line precharge
     - array_fj
     - 88.7
   * - CS drivers
     - cs_fj
     - 84.2
   * - WLEN driver and the delay chain it shares with WE
     - wlen_fj
     - 54.2
   * - column select inverters in the column muxes
     - colsel_fj
     - 26.7
   * - OE driver
     - oe_fj
     - 6.1
   * - WE driver, write data buffers and write drivers
     - we_fj, wd_fj, wdrv_fj
     - under 0.1
   * - total
     - read_pj
     - 2,320.7

The model gives 2.17 pJ for the same read at tt from its block benches, 6.3% below (model bench in the same run). The standby current with the clock stopped is 0.048 uA at tt and 27 C and 7.94 uA at ff, 1.32 V, 125 C.

Area
----

The drawn read path of one bit is 1,181.2 um2 (35.0 um by 33.7 um), as signoff measures it on the layout. The rest of the macro is not drawn, and its area below is an estimate. The array and periphery hold 2,398 transistors (1,536 in the array, 576 in the row decoder, 74 in ctlbuf, 108 in the column muxes, 56 in the write drivers and 48 in the precharge). Counted at the drawn read path's density of 11.4 um2 a transistor they take about 27,200 um2. The sequencer's cells take 1,415 um2 at 41% utilisation in the OpenROAD flow, about 3,500 um2 of core. With four read paths (4,725 um2), the macro comes to about 35,400 um2. This is an upper estimate, because the read path is spread out by its pair spacing, and an array of 6T cells is drawn far denser than the read path.

.. image:: readpath_layout.png

The read path is drawn as three rows of two mirrored halves: SA_A and SA_B with C1a in the top row, the sense-amplifier outputs with C2 and the Q keeper in the middle row, and DICE halves A and B with C1b in the bottom row. Every device stands at a place written in layout/readpath.tcl, and every track at a written index. ``make wiring`` prints the extracted wiring of each net, about 185 fF in all, of which about 68 fF lies inside the generated devices.


Model
-----

model/vouchram.sv is a real-number SystemVerilog model of the macro, with parameters for each corner in model/params/. doc/model.rst gives its equations and parameters, its agreement with the transistors at all five corners (within 2.9% on access time, make model-corners at 9f4edbd), and the March C- and sequencer benches run on it.
