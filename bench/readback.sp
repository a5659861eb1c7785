vouchram readback of a checkerboard and its inverse

.param cq=20f
.include ../spice/array.sp
.include ../spice/vouchram.sp
.include fixture.sp
.include array_preset.sp
.include readback_stim.sp

* macro
vdd vdd 0 {vdd}
xdut clk rst_n cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd vddc 0 vouchram

.tran 200p {tstop}

.control
save clk xdut.pre_n xdut.sae q0 q1 q2 q3
save xdut.dl0 xdut.dlb0 xdut.dl1 xdut.dlb1 xdut.dl2 xdut.dlb2 xdut.dl3 xdut.dlb3
save xdut.xreadpath0.at xdut.xreadpath0.af xdut.xreadpath0.bt xdut.xreadpath0.bf
save xdut.xreadpath1.at xdut.xreadpath1.af xdut.xreadpath1.bt xdut.xreadpath1.bf
save xdut.xreadpath2.at xdut.xreadpath2.af xdut.xreadpath2.bt xdut.xreadpath2.bf
save xdut.xreadpath3.at xdut.xreadpath3.af xdut.xreadpath3.bt xdut.xreadpath3.bf
let line = 0
while line < 64
  set name = xdut.wl{$&line}
  save $name
  let line = line + 1
end
run

* summed word lines and outputs
let wlany = 0 * v(clk)
let line = 0
while line < 64
  set name = xdut.wl{$&line}
  let wlany = wlany + v($name)
  let line = line + 1
end
let saany = 0 * v(clk)
let bit = 0
while bit < 4
  set path = xdut.xreadpath{$&bit}
  let saany = saany + v({$path}.at) + v({$path}.af) + v({$path}.bt) + v({$path}.bf)
  let bit = bit + 1
end
wrdata readback.txt v(clk) v(xdut.pre_n) wlany v(xdut.sae) saany v(q0) v(q1) v(q2) v(q3) v(xdut.dl0) v(xdut.dlb0) v(xdut.dl1) v(xdut.dlb1) v(xdut.dl2) v(xdut.dlb2) v(xdut.dl3) v(xdut.dlb3)
.endc
.end
