# Injection error over corners and mismatch samples, from doc/injection_error.tsv
# Called with table (the TSV) and picture (the PNG) set by -e.

set terminal pngcairo size 800,520 font ",11" noenhanced
set output picture
set datafile separator "\t"
set key bottom left box opaque
set grid ytics
set ylabel "injection error against series resonance (ppm)"
set yrange [-25000:8000]
set xrange [0.5:3.5]
set xtics ("typ" 1, "slow" 2, "fast" 3)
set title "Injection error, transistor runs"

# columns: corner index, figure (ppm), kind (0 line alone, 1 whole circuit, 2 mismatch sample)
plot table using ($1 - 0.15):($3 == 0 ? $2 : NaN) with points pt 7 ps 1.6 title "line alone, no mismatch", \
     "" using ($1):($3 == 1 ? $2 : NaN) with points pt 5 ps 1.6 title "whole circuit, first injection cycles", \
     "" using ($1 + 0.15):($3 == 2 ? $2 : NaN) with points pt 1 ps 1.4 title "line with mismatch (older netlists)", \
     2000 with lines dt 2 lc rgb "black" title "specification's limit", \
     -2000 with lines dt 2 lc rgb "black" notitle
