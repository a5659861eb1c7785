# two writes and a read
clock 4.4 2.0
reset
idle
write 60 a
read 60
