* supplies
vddc vddc 0 {vdd}
vbench vbench 0 {vdd}

* input drivers
xdrvclk clk clk_src vbench 0 sg13g2_inv_8
xdrvrst rst_n rst_n_src vbench 0 sg13g2_inv_1
xdrvcen cen cen_src vbench 0 sg13g2_inv_1
xdrvwen wen wen_src vbench 0 sg13g2_inv_1
xdrva0 a0 a0_src vbench 0 sg13g2_inv_1
xdrva1 a1 a1_src vbench 0 sg13g2_inv_1
xdrva2 a2 a2_src vbench 0 sg13g2_inv_1
xdrva3 a3 a3_src vbench 0 sg13g2_inv_1
xdrva4 a4 a4_src vbench 0 sg13g2_inv_1
xdrva5 a5 a5_src vbench 0 sg13g2_inv_1
xdrvd0 d0 d0_src vbench 0 sg13g2_inv_1
xdrvd1 d1 d1_src vbench 0 sg13g2_inv_1
xdrvd2 d2 d2_src vbench 0 sg13g2_inv_1
xdrvd3 d3 d3_src vbench 0 sg13g2_inv_1

* output loads
xload0 q0 0 cparasitic c={cq}
xload1 q1 0 cparasitic c={cq}
xload2 q2 0 cparasitic c={cq}
xload3 q3 0 cparasitic c={cq}

* power-up content
* Every DICE and its C-element stage hold 1, opposite to the first read of every pattern.
* Q starts at the same level, as a bus keeper would hold it, so the first read moves it once.
.ic v(xdut.xreadpath0.n0)={vdd} v(xdut.xreadpath0.n1)=0 v(xdut.xreadpath0.n2)={vdd} v(xdut.xreadpath0.n3)=0
.ic v(xdut.xreadpath0.c1a)=0 v(xdut.xreadpath0.c1ak)={vdd} v(xdut.xreadpath0.c1b)=0 v(xdut.xreadpath0.c1bk)={vdd}
.ic v(xdut.xreadpath1.n0)={vdd} v(xdut.xreadpath1.n1)=0 v(xdut.xreadpath1.n2)={vdd} v(xdut.xreadpath1.n3)=0
.ic v(xdut.xreadpath1.c1a)=0 v(xdut.xreadpath1.c1ak)={vdd} v(xdut.xreadpath1.c1b)=0 v(xdut.xreadpath1.c1bk)={vdd}
.ic v(xdut.xreadpath2.n0)={vdd} v(xdut.xreadpath2.n1)=0 v(xdut.xreadpath2.n2)={vdd} v(xdut.xreadpath2.n3)=0
.ic v(xdut.xreadpath2.c1a)=0 v(xdut.xreadpath2.c1ak)={vdd} v(xdut.xreadpath2.c1b)=0 v(xdut.xreadpath2.c1bk)={vdd}
.ic v(xdut.xreadpath3.n0)={vdd} v(xdut.xreadpath3.n1)=0 v(xdut.xreadpath3.n2)={vdd} v(xdut.xreadpath3.n3)=0
.ic v(xdut.xreadpath3.c1a)=0 v(xdut.xreadpath3.c1ak)={vdd} v(xdut.xreadpath3.c1b)=0 v(xdut.xreadpath3.c1bk)={vdd}
.ic v(q0)={vdd} v(q1)={vdd} v(q2)={vdd} v(q3)={vdd}
