# a read, then the clock stopped low with q driven
reset
reset
reset
reset
idle
idle
write 21 0
read 21
stop
