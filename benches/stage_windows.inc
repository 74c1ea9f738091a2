* Stage-2 and stage-3 taps around their sample clocks, for the stage-3 margin. The deck sets
* line to the delay line's instance path and saves its flop_clock, tapb20 to tapb43 and tap44
* to tap75. Writes stage2.dat, rise3.dat and fall3.dat at the run's own time points.
.control
setplot tran1
let window_level = vecmax(v(START)) / 2
meas tran window_start when v(START)=$&window_level rise=1
meas tran stage2_clock when v({$line}.flop_clock)=$&window_level rise=2 td=$&window_start
meas tran rise3_clock when v({$line}.flop_clock)=$&window_level rise=3 td=$&window_start
meas tran fall3_clock when v({$line}.flop_clock)=$&window_level rise=4 td=$&window_start

* Stage 2 over its whole span before and after its sample; the edge of the other direction,
* launched half a period later, comes after the first crossing of every tap
let first = mean(time lt (stage2_clock - 45e-9)) * length(time)
let last = mean(time lt (stage2_clock + 40e-9)) * length(time)
let window_time = time[first,last]
settype time window_time
let window_clock = v({$line}.flop_clock)[first,last]
setscale window_clock window_time
foreach j 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43
  let tapb$j = v({$line}.tapb$j)[first,last]
  setscale tapb$j window_time
end
wrdata stage2.dat window_clock tapb20 tapb21 tapb22 tapb23 tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31 tapb32 tapb33 tapb34 tapb35 tapb36 tapb37 tapb38 tapb39 tapb40 tapb41 tapb42 tapb43

* stage 3 over its span on each side of its two samples
let first = mean(time lt (rise3_clock - 8e-9)) * length(time)
let last = mean(time lt (rise3_clock + 8e-9)) * length(time)
let window_time = time[first,last]
settype time window_time
let window_clock = v({$line}.flop_clock)[first,last]
setscale window_clock window_time
foreach j 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75
  let tap$j = v({$line}.tap$j)[first,last]
  setscale tap$j window_time
end
wrdata rise3.dat window_clock tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75

let first = mean(time lt (fall3_clock - 8e-9)) * length(time)
let last = mean(time lt (fall3_clock + 8e-9)) * length(time)
let window_time = time[first,last]
settype time window_time
let window_clock = v({$line}.flop_clock)[first,last]
setscale window_clock window_time
foreach j 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75
  let tap$j = v({$line}.tap$j)[first,last]
  setscale tap$j window_time
end
wrdata fall3.dat window_clock tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
.endc
