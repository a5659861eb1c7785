# gnuplot -e "data='T.dat'; output='P.png'; caption='...'" doc/plots/readwave.gp
# T.dat holds time, CLK, SAE, N0, N2, C1a and Q in volts, as scripts/rawdata.tcl writes them
if (!exists("data") || !exists("output")) {
    print "readwave: give data='FILE.dat' and output='FILE.png'"
    exit status 1
}
if (!exists("caption")) {
    caption = data
}

# the read of word 60 in bench/access.pat starts at the 11th rising CLK edge
if (!exists("first_edge")) {
    first_edge = 11
}

# every column there, the supply from the CLK swing, then the two rising edges of the reads
stats data using 7 nooutput
if (!exists("STATS_records") || STATS_records == 0) {
    print sprintf("readwave: %s cannot be read or has no seventh column", data)
    exit status 1
}
stats data using 2 nooutput
supply = STATS_max
if (supply < 0.5) {
    print sprintf("readwave: %s holds no CLK swing", data)
    exit status 1
}
rises = 0
was = 1
edge1 = NaN
edge2 = NaN
last_time = 0
last_clk = 0
crossing(t, v) = last_time + (supply/2 - last_clk)*(t - last_time)/(v - last_clk)
stats data using (high = ($2 > supply/2), \
    (high && !was) ? (rises = rises + 1, \
        (rises == first_edge) ? (edge1 = crossing($1, $2)) : 0, \
        (rises == first_edge + 1) ? (edge2 = crossing($1, $2)) : 0) : 0, \
    was = high, last_time = $1, last_clk = $2, 0) nooutput
if (edge1 != edge1 || edge2 != edge2) {
    print sprintf("readwave: %s has %d rising CLK edges, fewer than %d", data, rises, first_edge + 1)
    exit status 1
}
period = (edge2 - edge1)*1e9

# one strip a signal, CLK on top
step = 1.6
names = "CLK SAE N0 N2 C1a Q"
colours = "#7b3294 #008837 #2166ac #4393c3 #e66101 #b2182b"
strips = words(names)
base(i) = (strips - i)*step
due = 4.0

set terminal pngcairo size 800,500 font "sans,10"
set output output
set title caption noenhanced
set xlabel "time from the CLK rise of the read that lowers Q (ns)"
set xrange [-0.5:2*period]
set yrange [-0.2:strips*step + 0.3]
set ytics () scale 0
do for [i=1:strips] {
    set ytics add (word(names, i) base(i) + supply/2)
}
set grid xtics lc rgb "#d0d0d0"
set key off
set arrow 1 from due, graph 0 to due, graph 1 nohead dt 3 lc rgb "#d62728"
set arrow 2 from period + due, graph 0 to period + due, graph 1 nohead dt 3 lc rgb "#d62728"
set label 1 "4.0 ns limit" at due, graph 1 right offset -0.5,-0.8 tc rgb "#d62728"
set label 2 "4.0 ns limit" at period + due, graph 1 right offset -0.5,-0.8 tc rgb "#d62728"

since(t) = (t - edge1)*1e9
plot for [i=1:strips] data using (since($1)):(column(i + 1) + base(i)) with lines lw 1.5 lc rgb word(colours, i)
