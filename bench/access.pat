# worst row, both q edges: word 60 holds 0 and word 63 holds f, both on row 15
# the longest clock high time that the datasheet allows
clock 4.4 2.0
reset
reset
reset
reset
idle
idle
write 60 0
write 63 f
read 60
read 63
read 60
read 63
idle
