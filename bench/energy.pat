# reads that change row and column and raise every q: word 0 holds 0, word 63 holds f
reset
reset
reset
reset
idle
idle
write 0 0
write 63 f
read 0
read 63
read 0
read 63
read 0
read 63
idle
