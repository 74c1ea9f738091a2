# Model start-up envelopes at the three corners, from the model bench's envelope.csv files
# Called with typ, slow and fast (the CSV files), picture (the PNG) and steady (uA) set by -e.

set terminal pngcairo size 1000,560 font ",11" noenhanced
set output picture
set datafile separator ","
set key bottom right box opaque
set grid
set xlabel "cycles from START (series resonance, 99.94 ns)"
set ylabel "motional current, peak (uA)"
set xrange [0:1500]
set yrange [0:260]
set title "Real-number model, noiseless: motional envelope from START"

cycle = 1.0 / 10.0059855e6
plot typ using ($1 / cycle):($3 * 1e6) with lines lw 2 title "typ", \
     slow using ($1 / cycle):($3 * 1e6) with lines lw 2 title "slow", \
     fast using ($1 / cycle):($3 * 1e6) with lines lw 2 title "fast", \
     steady * 0.9 with lines dt 2 lc rgb "black" title "within 10% of steady state (typ)", \
     steady * 1.1 with lines dt 2 lc rgb "black" notitle
