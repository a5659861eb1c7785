Design failures
===============

Each note gives what failed, its cause and the fix. Every run named here is a schematic simulation.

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
