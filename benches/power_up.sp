* power_up: gated rails and the sequencer's reset after PD falls, header drops, header leakage
.include $ROOT/spice/power_control.sp
.param vsup={vdd}

* supplies
vdd vdd_in 0 {vsup}
rvdd vdd_in vdd 0.5
rvss vss 0 0.5

* PD falls at 200 ns through 1 kOhm with a 1 ns edge
vpd pd_in 0 pwl(0 {vsup} 200n {vsup} 201n 0)
rpd pd_in pd 1k
xpower vdd vss vdd pd pd_seq vdd_line vdd_tia vdd_seq power_control
cpd_seq pd_seq vss 30f

* Rail loads, estimates: the line's cells and ramp capacitors, the TIA, the
* sequencer's cells, and their leakage, which holds the rails low in power-down. Each block idles at power-up and then draws its run current
* from 1.5 us (line 100 uA, TIA 1.5 mA, sequencer 50 uA) for the header drops
cline vdd_line vss 50p
ctia vdd_tia vss 20p
cseq vdd_seq vss 10p
rline vdd_line vss 1Meg
rtia vdd_tia vss 1Meg
rseq vdd_seq vss 1Meg
iline vdd_line vss pwl(0 0 1.5u 0 1.6u 100u)
itia vdd_tia vss pwl(0 0 1.5u 0 1.6u 1.5m)
iseq vdd_seq vss pwl(0 0 1.5u 0 1.6u 50u)

* a second copy in power-down with its rails held at VSS, the worst case for header leakage
vddo vdd_off 0 {vsup}
vpdo pd_off 0 {vsup}
vlo line_off 0 0
vto tia_off 0 0
vso seq_off 0 0
xoff vdd_off 0 vdd_off pd_off pd_seq_off line_off tia_off seq_off power_control

.csparam vsup={vsup}
.save v(pd) v(pd_seq) v(vdd) v(vdd_seq) v(vdd_line) v(vdd_tia) i(vddo) i(vlo) i(vto) i(vso)
.control
set num_threads=1
tran 100p 2u 0 1n

* PD_SEQ must fall only after VDD_SEQ is above 90% of VDD
let half = vsup/2
meas tran tpd when v(pd)=$&half fall=1
meas tran vdd_now find v(vdd) at=199n
let level = 0.9*vdd_now
meas tran tseq when v(vdd_seq)=$&level rise=1
meas tran trst when v(pd_seq)=$&half fall=1
let seq_rail_ns = (tseq - tpd)*1e9
let pd_seq_ns = (trst - tpd)*1e9
let reset_margin_ns = (trst - tseq)*1e9
echo "seq_rail_ns = $&seq_rail_ns"
echo "pd_seq_ns = $&pd_seq_ns"
echo "reset_margin_ns = $&reset_margin_ns"

* drops at the blocks' run currents; a starved cell tracks its rail at about 900 ppm per mV
meas tran vsup_run avg v(vdd) from=1.9u to=2u
meas tran vline_run avg v(vdd_line) from=1.9u to=2u
meas tran vtia_run avg v(vdd_tia) from=1.9u to=2u
meas tran vseq_run avg v(vdd_seq) from=1.9u to=2u
let drop_line_mv = (vsup_run - vline_run)*1e3
let drop_tia_mv = (vsup_run - vtia_run)*1e3
let drop_seq_mv = (vsup_run - vseq_run)*1e3
let line_ohm = drop_line_mv/0.1
let line_ppm_per_ua = 0.9*line_ohm
echo "drop_line_mv = $&drop_line_mv"
echo "drop_tia_mv = $&drop_tia_mv"
echo "drop_seq_mv = $&drop_seq_mv"
echo "line_header_ohm = $&line_ohm"
echo "line_ppm_per_ua = $&line_ppm_per_ua"

* power-down leakage of each header, and of the buffer and reset logic alone
meas tran il avg i(vlo) from=1.9u to=2u
meas tran it avg i(vto) from=1.9u to=2u
meas tran is avg i(vso) from=1.9u to=2u
meas tran itot avg i(vddo) from=1.9u to=2u
let leak_line_na = il*1e9
let leak_tia_na = it*1e9
let leak_seq_na = is*1e9
let leak_logic_na = (-itot - il - it - is)*1e9
echo "leak_line_na = $&leak_line_na"
echo "leak_tia_na = $&leak_tia_na"
echo "leak_seq_na = $&leak_seq_na"
echo "leak_logic_na = $&leak_logic_na"
rusage totiter tranpoints traniter trantime
.endc
.end
