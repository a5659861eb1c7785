# gnuplot -e "values='spec/values.csv'; output='P.png'; caption='...'" doc/plots/corners.gp
if (!exists("values") || !exists("output")) {
    print "corners: give values='spec/values.csv' and output='FILE.png'"
    exit status 1
}
if (!exists("caption")) {
    caption = values
}
set datafile separator ","

# corners in order of first appearance, and the two rows with their units
corners = ""
penalties = 0
accesses = 0
wrong = 0
corner = "word(strcol(2), 1)"
stats values using (strcol(1) eq "row" ? 0 : ( \
    corners = corners . (strstrt(" " . corners, " " . @corner . " ") ? "" : @corner . " "), \
    penalties = penalties + (strcol(1) eq "hardening_penalty"), \
    accesses = accesses + (strcol(1) eq "access_time"), \
    wrong = wrong + (strcol(1) eq "hardening_penalty" && strcol(4) ne "ps") \
        + (strcol(1) eq "access_time" && strcol(4) ne "ns") \
        + ((strcol(1) eq "hardening_penalty" || strcol(1) eq "access_time") && !valid(3))), 0) nooutput
if (penalties == 0 || accesses == 0 || wrong > 0) {
    print sprintf("corners: %s holds %d hardening_penalty and %d access_time values and %d in a wrong unit or no number; both rows are needed", values, penalties, accesses, wrong)
    exit status 1
}
place(name) = sum [i=1:words(corners)] (word(corners, i) eq name ? i : 0)
picked(row) = strcol(1) eq row ? column(3) : NaN

set terminal pngcairo size 800,500 font "sans,10"
set output output
set multiplot layout 1,2 title caption noenhanced
set style fill solid 0.6 border -1
set boxwidth 0.6
set xrange [0.4:words(corners) + 0.6]
set xtics () rotate by 30 right noenhanced scale 0
do for [i=1:words(corners)] {
    set xtics add (word(corners, i) i)
}
set grid ytics lc rgb "#d0d0d0"
set bmargin 6
set key top left noenhanced

set title "hardening penalty"
set ylabel "ps"
set yrange [0:250]
plot values using (place(@corner)):(picked("hardening_penalty")) with boxes lc rgb "#4878a8" notitle, \
     ''     using (place(@corner)):(picked("hardening_penalty")):(sprintf("%.1f", column(3))) with labels offset 0,0.7 notitle, \
     200 with lines dt 2 lw 2 lc rgb "#d62728" title "limit 200 ps"

set title "access time (CLK rise to Q)"
set ylabel "ns"
set yrange [0:5]
plot values using (place(@corner)):(picked("access_time")) with boxes lc rgb "#6a9f58" notitle, \
     ''     using (place(@corner)):(picked("access_time")):(sprintf("%.2f", column(3))) with labels offset 0,0.7 notitle, \
     4.0 with lines dt 2 lw 2 lc rgb "#d62728" title "limit 4.0 ns, at ss only"
unset multiplot
