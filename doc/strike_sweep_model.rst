Strike sweep on the model
=========================

``make strike-sweep`` sweeps the time of one 100 fC strike across a whole read cycle of the model, in 25 ps steps from the read's rising edge to the next one (4.4 ns, CLK 2.0 ns high, as in the transistor strike bench). Each of eight node classes is struck in a read that raises Q and in one that lowers it, with the DICE holding the opposite word, 352 strikes a class. bench/strike_sweep_tb.sv drives ctrl and the model and judges each strike as the strike row does: an upset is a wrong value of Q at any time or Q wrong 4.0 ns after the rising edge, a late read is a right Q that settles later than in the unstruck read, and everything else is held.

The model decides what a strike does by the rules below. Their windows come from the model's own events at that corner, whose times are the block benches' figures (model/params/), and the delay of a late Q is the worst strike delay that the transistor strike bench found at the same corner, which the target runs first.

.. list-table:: Strike rules of model/vouchram.sv
   :header-rows: 1

   * - Node class
     - Window
     - Outcome
     - Source of the window
   * - data line (DL or DLB)
     - precharge off until SAE reaches the read path
     - upset: both sense amplifiers resolve the wrong way
     - T_PRE_OFF and T_SAE_ON; the sense amplifiers isolate themselves at SAE
   * - one sense amplifier before it resolves
     - SAE until the output resolves
     - upset: the pair disagrees and the DICE keeps its old word
     - T_SA (resolution time)
   * - resolved sense-amplifier output, DICE node
     - resolution until Q settles
     - late by the strike delay: the DICE write waits for the transient, or the next C-element holds
     - T_SA, T_DICE (commit time), T_C1 and T_C2; strike_delay_ps, and dice_commit_margin_ps positive in the transistor bench
   * - resolved sense-amplifier latch node (x or xb)
     - resolution until Q settles, while SAE is high
     - late by the strike delay: the latch restores its node, so its outputs see a transient at most
     - T_SA, T_DICE, T_C1, T_C2 and W_SAE; latch nodes struck from the 90% point to SAE falling in the transistor bench, with no upset and at most 2 ps of delay
   * - C1 output and inner node
     - DICE commit until Q settles
     - late by the strike delay: C2 holds while the stage-1 outputs disagree
     - T_DICE, T_C1, T_C2; strike_delay_ps
   * - C2 inner node
     - stage-1 outputs settled until Q settles
     - late by the strike delay
     - T_C1, T_C2; strike_delay_ps
   * - any class, outside its window
     - 
     - held
     - 

The Q driver's own output node is not in the sweep, as it is not in the strike row. The rules give every late strike the worst delay, so the late count is an upper bound.

Results
-------

The figures below come from ``make strike-sweep`` at commit 9f4edbd, with the model parameters that ``make model-corners`` wrote from the same tree (model/params/). The strike delays are those of the strike bench that the target runs first, on the extracted read path (signoff sim, 100 fC, 20 fF on Q), which gave 0 upsets at both corners and a worst strike delay of 40.3 ps at tt and 515.4 ps at ss.

.. list-table:: Outcomes of 352 strikes a class
   :header-rows: 1

   * - Node class
     - tt held
     - tt late
     - tt upset
     - ss held
     - ss late
     - ss upset
   * - DICE node
     - 334
     - 18
     - 0
     - 324
     - 28
     - 0
   * - C1 output
     - 340
     - 12
     - 0
     - 330
     - 22
     - 0
   * - C1 inner node
     - 340
     - 12
     - 0
     - 330
     - 22
     - 0
   * - C2 inner node
     - 346
     - 6
     - 0
     - 340
     - 12
     - 0
   * - resolved sense-amplifier output
     - 334
     - 18
     - 0
     - 324
     - 28
     - 0
   * - resolved sense-amplifier latch node
     - 334
     - 18
     - 0
     - 324
     - 28
     - 0
   * - data line
     - 184
     - 0
     - 168
     - 182
     - 0
     - 170
   * - one sense amplifier resolving
     - 342
     - 0
     - 10
     - 334
     - 0
     - 18

No strike on a covered node upset the model, and every late Q was right 4.0 ns after its rising edge (3.16 ns plus 515 ps at ss). The two uncovered classes are missed in every strike inside their windows, on a 25 ps grid:

.. list-table:: Uncovered window of a read
   :header-rows: 1

   * - 
     - tt_1p20V_27C
     - ss_1p08V_125C
   * - data line
     - 275 ps to 2,350 ps after the rising edge, 2,100 ps
     - 475 ps to 2,575 ps, 2,125 ps
   * - one sense amplifier resolving
     - 2,375 ps to 2,475 ps, 125 ps
     - 2,600 ps to 2,800 ps, 225 ps
   * - both
     - 2,225 ps of the 4,400 ps cycle
     - 2,350 ps of the 4,400 ps cycle

The data lines float from precharge off until SAE, most of the high phase, so a strike on them is the largest exposure of a read. A word line held open longer (a longer CLK high time) lengthens it by the same amount. The plots show each strike's outcome against its time:

.. image:: strike_sweep_model_tt_1p20V_27C.png

.. image:: strike_sweep_model_ss_1p08V_125C.png
