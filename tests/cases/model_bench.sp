Small bench for the deck composer
.param cq=20f develop=2n width=1.3n
.include fixture.sp
.include ../spice/array.sp
vdd vdd 0 {vdd}
.end
