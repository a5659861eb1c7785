Strike-time sweep
=================

``make strike-sweep`` strikes each node of the strike list, one at a time, at every 50 ps from 250 ps before SAE rises to 1.25 ns after it, and every 10 ps for 50 ps either side of Q's midpoint, in both reads of the strike bench (a read that raises Q, then one that lowers it), with 100 fC against the node's state at the strike time. Every strike is judged as in the strike row: a wrong crossing of VDD/2, Q wrong when the read is due, or a stale word in the DICE. The delay is how much later Q crossed VDD/2 than in the unstruck run, the worst of the two reads of a run. It runs at tt_1p20V_27C and ss_1p08V_125C on the extracted read path, outside CI, and scripts/strikelog.tcl writes the table below from the run logs.

.. include:: strike_sweep_table.rst
