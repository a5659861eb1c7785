Strike-time sweep
=================

``make strike-sweep-transistor`` strikes each node of the strike list, one at a time, every 50 ps from 250 ps before SAE rises to 1.25 ns after it and every 10 ps for 50 ps either side of Q's midpoint, in both reads of the strike bench (a read that raises Q, then one that lowers it), with 100 fC against the node's state at the strike time. Every strike is judged as in the strike row: a wrong crossing of VDD/2, Q wrong when the read is due, or a stale word in the DICE. The delay is how much later Q crossed VDD/2 than in the unstruck run, the worse of the two reads of a run. The sweep runs at tt_1p20V_27C and ss_1p08V_125C on the extracted read path, outside CI, and scripts/strikelog.tcl writes the tables from the run logs.

Results
-------

The whole sweep was run at commit 5bcc147: 5,412 strikes on 33 nodes at the two corners. It found 12 upsets, all at ss and all on the OE inverter outputs of C1b (2) and C2 (10). A strike that pulled the enable up held it past VDD/2 for about 1 ns through the 0.3 um NMOS of its inverter, so the C-element could not drive and Q crossed after its due time. The OE inverters were widened to 2 um and 1 um at commit a0b5878 (they switch only when OE does, so this costs no read energy), and the sweep of those three nodes and of the port inverter outputs atb and btb was run again at ss: 410 strikes, no upset, and no delay over 5 ps from the enables. The first sweep of the schematic, before the Q keeper, had found the strike on C1b that stranded Q near VDD/2 (failure note in doc/failures.rst).

The port inverter outputs atb and btb were swept again on the read path of commit 48dad53, with its 1.0 um restoring PMOS, at ss_1p08V_m40C, ss_1p08V_125C and tt_1p20V_27C: 164 strikes a corner and no upset. The worst delay that one of these strikes added to a read was 534 ps at ss_1p08V_m40C, 501 ps at ss_1p08V_125C and 139 ps at tt_1p20V_27C, from strikes during the read that lowers Q, which the read absorbs before it is due. With the 0.6 um PMOS the same sweep at ss_1p08V_m40C had found 13 upsets (doc/failures.rst), and the row strike_ports_cold now runs it in CI.

The strike list has since gained the latch nodes x and xb of both sense amplifiers (37 nodes), and the sweep selects nodes by name. The whole sweep has not been run with them.

The sweep covers neither the data lines nor one sense amplifier before it resolves. Those strikes are outside the specification's list and are left to the model's sweep, which is not built yet.

Whole sweep at commit 5bcc147:

.. include:: strike_sweep_table.rst

Enables and port inverters again at commit a0b5878:

.. include:: strike_sweep_oe_table.rst
