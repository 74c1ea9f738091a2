# Start-up cycles of the model from the CSV files of scripts/xtal_sweep.tcl
# Called with data (the CSV folder), picture (the PNG) and max_cycles set by -e.

set terminal pngcairo size 1400,1100 font ",11" noenhanced
set output picture
set datafile separator ","
set key top center horizontal maxrows 2 box opaque
set grid
set logscale y
set yrange [50:max_cycles * 6]
set ylabel "START to within 10% of steady state (cycles)"

# A run that never settled prints -1 and is drawn at max_cycles
settled(y) = y < 0 ? NaN : y
unsettled(y) = y < 0 ? max_cycles : NaN
limit = 3000

set multiplot layout 2,2 title "Real-number model, noiseless, start-up against injection error and motional parameters"

set title "Injection error"
set xlabel "CLK_INJ period against series resonance (ppm)"
plot data."/error.csv" using 1:(settled($2)) with linespoints pt 7 lw 2 title "forced error", \
     "" using 1:(unsettled($2)) with points pt 2 ps 2 lc rgb "red" title "not settled", \
     limit with lines dt 2 lc rgb "black" title "specification's limit"

set xlabel "factor on the bench crystal's value"
set logscale x
set xrange [0.45:2.2]
set xtics ("0.5" 0.5, "0.71" 0.71, "1" 1, "1.41" 1.41, "2" 2)
do for [name in "lm cm rm"] {
    set title (name eq "lm" ? "Motional inductance Lm" : name eq "cm" ? "Motional capacitance Cm" : "Motional resistance Rm")
    file = data."/".name.".csv"
    plot file using 1:(settled($5)) with linespoints pt 7 lw 2 title "line's own period", \
         "" using 1:(settled($6)) with linespoints pt 5 lw 2 title "+5800 ppm", \
         "" using 1:(settled($7)) with linespoints pt 9 lw 2 title "-5800 ppm", \
         "" using 1:(unsettled($5)) with points pt 2 ps 2 lc rgb "red" title "not settled", \
         "" using 1:(unsettled($6)) with points pt 2 ps 2 lc rgb "red" notitle, \
         "" using 1:(unsettled($7)) with points pt 2 ps 2 lc rgb "red" notitle, \
         limit with lines dt 2 lc rgb "black" title "specification's limit"
}

unset multiplot
