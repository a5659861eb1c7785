# worst row, both q edges: word 60 holds 0 and word 63 holds f, both on row 15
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
