# a read, then the clock stopped low
reset
reset
reset
reset
idle
idle
write 21 a
read 21
stop
