# gnuplot -e "table='T.txt'; output='P.png'; caption='...'" doc/plots/strike_timeline.gp
if (!exists("table") || !exists("output")) {
    print "strike_timeline: give table='FILE' and output='FILE.png'"
    exit status 1
}
if (!exists("caption")) {
    caption = table
}

# node classes in order of first appearance, and lines that fit no outcome
classes = ""
bad = 0
known(outcome) = outcome eq "held" || outcome eq "late" || outcome eq "upset"
header = "time_ps"
stats table using (valid(1) \
    ? (classes = classes . (strstrt(" " . classes, " " . strcol(2) . " ") ? "" : strcol(2) . " "), \
       bad = bad + !known(strcol(3))) \
    : (bad = bad + (strcol(1) ne header)), 0) nooutput
if (bad > 0) {
    print sprintf("strike_timeline: %s has %d lines that are not 'time_ps node_class outcome' with outcome held, late or upset", table, bad)
    exit status 1
}
if (words(classes) == 0) {
    print sprintf("strike_timeline: no strike lines in %s, or it cannot be read", table)
    exit status 1
}
place(class) = sum [i=1:words(classes)] (word(classes, i) eq class ? i : 0)

set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output output
set title caption noenhanced
set xlabel "strike time (ns)"
set yrange [words(classes) + 0.5:0.5]
set ytics () scale 0
do for [i=1:words(classes)] {
    set ytics add (word(classes, i) i)
}
set grid xtics ytics lc rgb "#d0d0d0"
set key outside right top vertical noenhanced

marked(outcome) = strcol(3) eq outcome ? place(strcol(2)) : NaN
plot table using ($1/1000):(marked("held")) with points pt 7 ps 0.8 lc rgb "#2e8b57" title "held", \
     ''    using ($1/1000):(marked("late")) with points pt 9 ps 1.2 lc rgb "#e69f00" title "late", \
     ''    using ($1/1000):(marked("upset")) with points pt 2 ps 1.8 lw 2 lc rgb "#d62728" title "upset"
