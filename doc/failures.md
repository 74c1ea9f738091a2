# Design failures and their fixes

Each note gives what failed, why, and what we changed. The TIA's own notes are in the TIA record and the Pierce core's in the Pierce core record (Injection driver and Pierce core).

## Delay elements

**Narrow starving devices lost current at the slow corner.** A starving NMOS of 1u/1u copying the mirror's 2u/1u diode carried 3.5 uA instead of 4.5 uA at slow, and the stage-1 element spread 3:1 between slow and fast. Every starving device is now a scaled copy of the mirror's own unit (2u/1u N, 4u/1u P), and the currents follow IREF within about 12%.

**A chain of starved inverters did not track the corners.** With slow input ramps the element delay depended on where the next inverter started to conduct, not only on C V / I. Each half of `delay_cell` is a starved inverter that charges a cap_cmim ramp, followed by a plain inverter that restores the edge.

**Both ramps of the first cell ran the same way.** A rising input was timed on the N starving device twice and a falling one on the P device twice, so the loop's rising and falling delays differed by 1.4 ns at typical in the first whole-circuit run. The cell now has an inverter between its halves, so every edge ramps once on an N device and once on a P device. An output inverter makes the cell non-inverting (Stage-3 range below).

**One starving pair for both halves fed the idle ramp.** With the halves ramping opposite ways, the idle ramp hangs on the active starving node through its own inverter, and takes charge from the ramp being timed. In the chain bench (2026-12-21) the stage-1 element came out at 3.4 ns instead of about 8 ns, with a 4% rising-falling difference per cell and a 3.4:1 spread from slow to fast. Each half now has its own pair, drawn at twice the unit's length and width for matching. The spread is 1.4:1 and the rising-falling difference under 1% per stage-1 cell.

**The chain bench measured before the bias had settled.** The line pairs rest with VBN at the rail in power-down, and at slow the lines took several hundred ns to settle after EN. Edges at 100 ns showed a 1.5 ns rising-falling difference per stage-1 cell at slow that was only the drifting bias. The bench now times edges from 600 ns on.

**The fine element does not track the coarse ones.** A lightly starved element of about 80 ps is limited partly by its own inverters, whose delay spreads about 2.3:1 from slow to fast against 1.4:1 for a cap_cmim ramp. Fourteen sizings were tried in the chain bench (2026-12-21): shared and separate starving pairs, 6 to 40 unit fingers, 0.5u to 3u switches. Only heavily starved wide switches tracked (1.7:1), at 240 ps. We kept one shared pair of 12 units and 1u switches, which gives 99 / 152 / 70 ps (typ / slow / fast) and stage-3 spans of 3.3 / 3.6 / 2.9 stage-2 elements. The fine element is 152 ps at slow against the 110 ps that the quantisation budget assumes, so the row stays open.

**Stage-2 elements were 6% slower for rising edges.** Both halves of a first-cut cell ramped the same way for a given input edge, so the restoring inverter's trip point set a rise-fall difference. The inverting cell removes that term. What is left in stage 2 is its restoring inverters' share of a small ramp capacitor.

## Delay line and sequencer

**Delay cells floated in power-down.** With the mirror off, both starving devices were off and the ramp nodes drifted to mid-rail. The delay-line bias pairs pull VBN to the line's rail and VBP to VSS while EN is low, so every cell rests as a plain buffer. In power-down the whole line sits behind its header.

**Mux nodes floated while no leg was selected.** A mux leg is now one NMOS, and a weak PMOS restorer driven by the inverter that reads the node completes a rising edge and holds a high node. The sequencer keeps every select low until its stage is decoded.

**An unselected mux node drifted up and flipped.** The first keeper was a pull-up alone. A mux node resting low leaked up to mid-rail at the fast corner, and the inverter and keeper then flipped it regeneratively, which stopped the line bench and the calibration bench on "Timestep too small" at about 212 ns (fast, 2026-12-21). The keeper now holds either level, with a weak NMOS beside the PMOS.

**The bias lines were still settling when stage 2 was measured.** A stage's starving gates load its bias lines with 3 to 6 pF, and with the mirror's pairs at one IREF the stage-1 element was 5% longer during stage 2's measurement than during stage 1's (line bench, typ, 2026-12-21). Stage 2 then saw half a stage-1 element less than it should, read code 5 instead of about 12, and stage 3 fell out of range. The line pairs now run at four times IREF.

**The ring runs longer than the loop that stage 3 latched, because the line's delays depend on how many edges are in flight.** At slow the ring's CLK_INJ period is 1.48 ns longer than the mean of the two CLK_REF periods stage 3 latched (calibration, CI run of ae9d0f7, 2026-12-21). A run of the same netlists at slow with the loop's nodes saved (dbg-slow) put 1.2 ns of it in stage 1. Its eight cells in the loop took 81.0 to 83.6 ns while stage 3 was measured and 83.2 to 84.1 ns in the ring, while stage 2 and the hand-offs took the same time in both. While a stage is latched the line is launched on both CLK_REF edges, so an edge enters every 50 ns, and in the ring an edge enters every 100 ns. A scratch bench of twenty stage-1 cells and the mirror (not kept in the project) shows the same. Eight cells take 76.34 ns with an edge every 50 ns against 77.78 ns with one every 100 ns at slow, 64.81 against 64.87 ns at typ and 56.27 against 56.62 ns at fast, which follows the ring's error at the three corners. With the source switches of the next paragraph the slow figures are 76.05 and 76.88 ns. Each ramp's start kicks its stage's bias lines through the starving device's gate-drain capacitance, and the more edges are in flight the more kicks land on a ramp that is running. With those switches and 30 pF on each of the two bias lines the difference fell to 0.25 ns. Drawn as MOS capacitors (50u by 50u, two on each line) it fell to 0.17 ns, but the stage-1 delay then settled so slowly after EN that it was still 1% short 900 ns later and 0.3% short after 1.1 us, where stage 1 is measured 500 ns after EN. This is not fixed yet. Launching one edge per crystal period, of alternating polarity as in the ring, would make the latch see the ring's activity whatever the mechanism.

The scratch bench also showed that each line pair reaches its bias lines through a minimum transmission gate that sits near mid-rail. At slow it is some 100 kOhm against 3 to 6 pF of starving gates, and in the twenty-cell bench VBN0 was still 33 mV above its final value 300 ns after EN, and within 1 mV only after about 700 ns. Moving the switches into the diodes' sources was tried (runs fix-cal-typ, -slow and -fast, 2026-12-21). VBN0 then settled within 1 mV in 300 ns, but the ring against the latched loop went from +63 / +1,478 / +182 ps to +76 / +1,086 / +323 ps (typ / slow / fast) and the injection error at fast from -1,600 to -2,848 ppm. We take that to be the kicks above acting on stiffer lines, which was not checked further. The switches are back where they were until the activity is matched.

**Launching one edge per period matched the ring's activity but moved stage 3 out of range.** This was tried on 2026-12-21 and not kept. Two toggle flops in the line halved IN, so the line took one edge on each rising CLK_REF edge, alternating in polarity as in the ring. Each gate then launched a pulse one period long: the leading edge at an odd edge and the trailing edge at the next. The three stage pulses, launched at edges 5 to 10, followed one another without a gap. Stage 3 was sampled on the leading edge at edge 10 and on the trailing edge at edge 11. The sequencer read the rising code on the falling CLK_REF edge in between. The logic bench passed (0 failures in 3,205,802 checks), and the line had 1,614 MOS instances.
- **What it fixed.** The line bench at slow, at a 200 ps step, gave -1,004 ppm against -16,218 ppm with the committed launch, with codes 7 / 7 / 7 and stage-3 tops of 13 and 1 (runs dline2-slow and oline-slow). The stage-1 delay was the same for every leading edge (82.6 and 82.7 ns over the eight loop cells, calibration at slow), where the committed launch spread it over 81.0 to 83.6 ns.
- **What it broke.** The leading and trailing edges differ at slow: 82.6 against 84.2 ns over the stage-1 cells and 12.3 against 13.2 ns over the stage-2 cells. The ring shows the same, with its high and low times 2.6% apart (rise_fall_ppm -25,629). The two stage-3 codes are then 12 apart, so the fall code at slow was 1 in the line bench and 0 in the calibration bench, where it raised code_error. At typ the codes moved up instead, to a saturated rising code of 27 and a falling code of 23 in the line bench.
- **Calibration runs (dcal-typ, -slow and -fast).** They decoded at no corner. Their CLK_REF periods on the stage-3 edges came out at -22.6 / +2.9 / -40.7 ps rising and +6.1 / +1.2 / +17.2 ps falling (typ / slow / fast), against -85.7 / -41.1 / -38.7 and +9.0 / +14.7 / +33.9 with the committed launch.
- **Tried again with settled bias lines (runs pb-slow, pb-typ and pb-fast, 2026-12-21).** With the ten bias-line gates of the next note, the line gave +1,533 ppm at slow with stage-3 codes 11 and 13, and -180 ppm at typ with codes 26 and 23. At fast both stage-3 codes were 27, at the top, and code_error was raised. In the calibration bench at slow every row was met (run pbcal-slow): the injection error was +480 ppm, the ring against the latched loop -49.6 ps, and the CLK_REF periods on the stage-3 edges +2.7 and +5.9 ps. At typ the same bench gave -515 ppm, -5.7 ps and -21.8 / +6.4 ps (run pbcal-typ), and at fast it raised code_error, as the line bench had (run pbcal-fast). Much of the first trial's trouble at slow was therefore the bias lines' settling. What still stops the launch is stage 3's centre, which sits too high at typ and fast (next note but one). It is not kept until that is mended.
- **How it was built.** In the line, two toggle flops on IN (one held at 0 and one at 1 while EN is low, each with NAND and NOR feedback gates of equal input load) feed the launch and sample XOR gates in place of IN; 48 MOS instances. In the sequencer, the gate is set at edges 4, 6 and 8 and cleared at the edge after, the sample at 5, 7, 9 and 10, FALL at 10 only, the rising stage-3 code is read on the falling CLK_REF edge after edge 10, and the ring closes at edge 12 as before. The logic bench and the reset test were changed to match, and the flow met timing with the one flop on the falling edge (hold slack 0.126 ns, run pbflow).

**The bias lines were still settling when stage 3 was measured, at slow.** Each line pair reached its lines through one transmission gate of 1u/2u. The lines sit near mid-rail, where both of its channels are barely on at slow, against 3 to 6 pF of starving gates. In the line bench at slow (run ldbg-slow, 2026-12-21) VBN0 was 36 mV above its final value 300 ns after START, 18 mV at 400 ns, and still 0.4 to 0.8 mV while stage 3 was measured. The loop's eight stage-1 cells took 77.1 ns while stage 1 was measured, 80.6 ns while stage 2 was and 81.4 ns while stage 3 was. A starving device at slow runs near weak inversion, so a fraction of a millivolt moves its current by a percent. At typ the lines had settled by 400 ns. Each line now has ten such gates. VBN0 is then within 1 mV from 400 ns after START on, the same cells take 81.2, 81.7 and 81.8 ns, and the line's injection error at slow went from -16,218 to -7,219 ppm (run tg-slow). In the calibration bench the injection error went from -833 / -14,341 / -1,600 ppm to -653 / -6,899 / -1,389 ppm (typ / slow / fast), and the ring against the latched loop from +63 / +1,478 / +182 ps to +36 / +744 / +168 ps (runs tgcal-typ, -slow and -fast, 2026-12-21). What is left at slow is the activity difference above and the hand-offs below.

**Stage 3's centre moves with the corner.** Without mismatch the committed line reads stage-3 codes of 25 and 24 at typ (of 1 to 26), 2 and 9 at slow, and 23 and 20 at fast (runs oline-*). The runs with the line's nodes saved (ldbg-typ and ldbg-slow, 2026-12-21) show three causes, besides the settling above:
- **The sampler bank loads the stage it measures.** Each stage-2 tap carries the bank's sampler input while stage 2 is measured, and not while stage 3 is measured or in the ring. The stage-2 element was 1.07 ns in stage 2's own measurement and 0.95 to 0.99 ns in stage 3's at typ, and 1.47 against 1.37 ns at slow. Stage 2 therefore hands on a tap about 10% of its code too low, and stage 3 gets that much more. The ring and stage 3's measurement load the stages alike, so this moves the codes but not the ring's period.
- **The selected tap is slower.** The tap that a mux leg selects also drives the mux node: at slow the two elements after it took 1.69 and 1.70 ns against 1.36, at typ 1.17 against 0.97.
- **The hand-off replica is faster than the hand-off at slow.** From the selected stage-2 tap to stage 3's input took 2.31 ns at slow and 0.69 ns at typ. The replica in the stage-2 launch path took 1.29 and 0.83 ns. The replica's leg is driven by the launch path's strong gate, the real leg by a cell's slow output, whose edge reaches the mux node and its inverter late. Stage 3's replica has the same fault, and that one moves the ring's period itself. In the ring, a fine tap to the mux node took 0.61 and 0.83 ns on alternate edges at slow and 0.40 ns at typ. In the launch path, the clock driver to the replica's mux node took 0.54 and 0.42 ns at slow and 0.29 and 0.23 ns at typ (runs tg-slow and ldbg-typ). On the mean of the two edges the ring's closure is then about 0.24 ns slower than its replica at slow and 0.14 ns at typ, that is 2,400 and 1,400 ppm.

A buffer between each tap and its leg and bank switch loads every tap alike, and a copy of it in front of each replica's leg drives the replica like the real leg. Two inverters a tap were tried with the ten bias-line gates and the committed launch (runs pc-typ and pc-slow, 2026-12-21). The stage-3 codes moved from 26 and 22 to 9 and 12 at typ, and the ring's rising and falling loop delays came within 6 ppm of each other there. The injection error was +982 ppm at typ and -8,497 ppm at slow, where the activity difference remains. The buffers cost 288 MOS instances, which brings the line to 1,866 against the plan's 1,250. They are not kept yet: the whole circuit has not run with them. With the one-edge launch as well, the line at fast decoded with stage-3 codes 22 and 23 and gave +458 ppm (run pbc-fast, 2026-12-21; 1,914 MOS instances in the line), where the launch alone had saturated stage 3. That combination is the next candidate; it has not run at typ or slow, nor in the whole circuit.

Stage 2's taps now have one inverting buffer each, with a copy in the stage-2 hand-off replica (Stage-3 range below). Stages 1 and 3 still drive their legs and switches directly.

**Internal nodes named like ports were shorted.** SPICE names are case-insensitive, so the line's internal nodes launch1, launch2 and bank0 to bank2 were the same nets as its ports LAUNCH1, LAUNCH2 and BANK0 to BANK2. The first line run (typ, 2026-12-21) decoded stage 1 at its top tap and raised code_error. The nodes are now path1 to path3 and sample_in0 to sample_in31.

**The launch path switched under the launch.** The sampler bank and the launch path first moved on when a stage was decoded, which is the same CLK_REF edge that launches the next stage. The line's input would have changed a few ns after the launch edge had been sent through the old path. Both now move at the sample edge of the stage before, a cycle ahead of the next launch.

**ngspice would not load a d_cosim model with 215 outputs.** With the inverted tap selects added as sequencer outputs, split into seven ports of at most 32 bits, ngspice stopped while reading the circuit with "realloc: can't allocate -2147483648 bytes", at every corner, after a first run at typical had gone through. The d_cosim model now keeps its outputs (127 since the 32-tap stage 3) in four ports, and the connect modules make SEL_N and MID_N from SEL and MID with XSPICE inverters, which cost no transistors. The RTL and the synthesised gates still drive both polarities.

**ngspice found no operating point with ten parallel bias-line gates.** The widened bias-line switches were first written as ten unit gates in parallel (m=10). The half_step bench, which computes an operating point with the mirror enabled, then failed at slow with "Transient op failed, timestep too small" after gmin and source stepping had failed, in the clean-clone run of commit 04d9866 (2026-12-21). The same width as one 10u/20u gate, or as four units, converges. The gates are now one wide device each. The line and calibration figures in the README and the pending list that name the tg and tgcal runs were made with the ten parallel units.

**ngspice parameters.** `.param` expressions reject `pi` and unit suffixes such as `25.3m` inside a formula. The benches write the series-resonance frequency as a number.

**Time step control with d_cosim.** ngspice lowers `trtol` to 1 when XSPICE devices are present. Raising it back with `set xtrtol=4` or `7` made the line bench stop with "Timestep too small" at 9 ns, 527 ns and 838 ns in three runs, so the benches keep the default. It was tried again on 2026-12-21 as `.options xtrtol=7`. The line bench with its 1 ns step stopped at 14 ns, at xtrtol 4 and 7. With a 200 ps step the line bench ran through at typ and slow, but the calibration run at slow stopped on "Timestep too small" at 2.10 us, and at typ it took 71,834 iterations against 72,908 with the default, while moving the injection error from -899 to -1,339 ppm. It is not a lever for this circuit. With the default, the line bench at a 1 ns maximum step stopped on "Timestep too small" now and then. It stopped at 993 ns, during stage 3's measurement, at typ on the committed netlists. On trial netlists it stopped at 1.64 us at slow, at 1.34 us in one of two mismatch samples at typ, and at 808 ns (slow) and 1.16 us (typ) on the one-edge launch above. The calibration bench, at 200 ps, has not stopped so far. The line bench now takes 200 ps as well. On 2026-12-21 it ran through at every corner on the committed netlists (runs oline-typ, -slow and -fast) and on the trial launch (dline2-typ and -slow). Its cost hardly changed: 84,564 / 73,305 / 90,753 iterations and 14.4 / 12.9 / 15.4 min of CPU at typ / slow / fast, against 91,906 iterations and 33.6 min at fast with 1 ns on a busier machine. A print step of 5 ns made the line bench stop at its first time point at fast, so it prints every 1 ns.

**The benches started START before the sequencer had left reset.** PD_SEQ releases 19 to 41 ns after PD falls. A line bench with PD falling at 21 ns and START at 50 ns missed START at slow (2026-12-21). Every bench now drops PD at 10 ns and raises START at 100 ns, and the datasheet asks for START at least 50 ns after PD falls.

## Stage-3 hand-off

**Stage 3 read codes near its bottom.** In the first cut the stage-2 flops sampled their taps directly, while the edge reached stage 3 only after the stage-2 mux and two inverters, so stage 3 saw about half a nanosecond less than stage 2 had measured (rising code 4 at typical, code_error at slow). Each stage is now measured through its own launch path, which holds replicas of the hand-offs that follow it: stage 1 through replicas of both hand-offs, stage 2 through the stage-2 hand-off, stage 3 through the ring closure alone.

## Stage-3 range

**Stage 3 ran out of range at ff, 1.32 V, -40 C.** At that crossing (bcs passives, IREF 10 uA x 1.1, VDRV 0.76 V x 1.03) the whole circuit decoded stages 1 and 2 (taps 11 and 13), but the rising stage-3 sample had reached all 28 samplers. The rising code sat at the top, which the sequencer rejects, code_error rose at the ring's closure and DRV_EN never rose, so nothing drove the crystal. The line bench failed at the same crossing, with stage-3 tops of 25 and 27 (run lc-old-ff_high_cold, `make line-crossings` on commit a838d54). The inverting cells were the cause. An edge changed polarity at every element, so the rising and falling loops timed different mixes of rise and fall delays, and the two stage-3 codes sat far apart (26 and 13 at the fast corner in the calibration bench, clean-clone CI run of a838d54). That split took about half of stage 3. What was left was narrower than the window in which the residue can fall, one stage-2 element wide, and the window moves with supply, temperature and IREF.

We changed the line as follows:
- **Non-inverting cells.** `delay_cell` has an output inverter after its second restoring inverter, so each ramp is driven by a minimum inverter and a rising and a falling edge take the same path through every tap. In the chain bench at typ the stage-1 element is 7.99 / 8.01 ns rising / falling and the stage-2 element 950 / 956 ps, against 7.88 / 8.14 ns and 924 / 967 ps before (run chain-typ, 2026-12-23, against the README figures of the CI run of 3460f76).
- **32 fine taps.** Stage 3 spans 3.32 / 3.52 / 2.83 stage-2 elements at typ / slow / fast (runs chain-typ, chain-slow and chain-fast), against 2.94 / 3.16 / 2.53 with 28.
- **Stage-2 tap buffers.** Stage 2 is read through one inverting buffer a tap, so its mux leg and bank switch load no element, and a copy of the buffer sits in the stage-2 hand-off replica.
- **One more fine element in the stage-3 launch replica.** A half element held off moves the stage-3 codes up by one from the bottom of the stage.
- **POL held low.** The ring closes with one inversion whatever the codes, so the sequencer reads every tap of a stage alike (stage 2 inverted) and holds POL low.
- **The line's input is held low while the line is off**, so every cell rests at a known level, and only the first ten stage-1 taps have a midpoint leg, because the midpoint is half the stage-1 code.

The line has 1,773 MOS instances (1,566 before) and the macro 2,056 with its bench fixtures. In the clean-clone CI run of fc2f913 (2026-12-23) the line alone gives +23 / -161 / -317 ppm at typ / slow / fast with stage-3 tops of 13 / 14, 10 / 12 and 15 / 15, and the whole circuit (calibration) gives +925 / -778 / -1,256 ppm, injection enabled 12.81 / 12.98 / 11.76 cycles after START, and the ring against the latched loop -84 / +65 / +146 ps. The ring's error at slow fell from +844 ps, because the rising and falling loops now time the same elements; at fast it rose from +119 ps and stays open. At ff, 1.32 V, -40 C the line decodes with stage-3 tops 19 and 13 and -1,911 ppm (run line-crossings-ff_high_cold). The first runs of this line, with the line pairs' hold-off devices at 10u (next note), gave +254 ppm at typ (run line-typ) and -1,618 ppm at ff, 1.32 V, -40 C (run lc-ff_high_cold), against +23 and -1,911 ppm with 1u; the hold-off devices act only while EN is low, and the difference has not been traced. The benches now print `stage3_margin`, the distance in fine elements from each stage-3 sample's window to the codes the sequencer rejects. The window is one stage-2 element wide and is placed by where the stage-2 sample fell inside its element, so the figure covers the residue window and the rise-fall split of that run. `line_stage3_margin` in `benches/line-crossings.toml` and `calibration_stage3_margin` in the sign-off hold it to at least 2 codes. The line-crossings configuration also runs four corners with a tenth less or more IREF than their process corner's tolerance. The figures of every crossing are in the line crossings record.

**Wider hold-off devices on the bias lines stopped an operating point.** The line pairs' devices that hold VBN at the rail and VBP at VSS while EN is low were tried at 10u in place of 1u, so that the lines would follow the rail faster at power-up. The half_step bench, which computes an operating point with the mirror enabled, then failed at slow with "Transient op failed, timestep too small" (run hs-slow, 2026-12-23), and with 1u it converges and meets its row (run hs-slow-1u). They stay at 1u.

## TIA hold

**The hold ended before the TIA had settled.** Once the bias mirror drove the starving devices fully on in power-down, the TIA's four-cell hold timer ran fast while the bias came up, and the hold lasted 19 ns instead of about 30. In the calibration run at typical (2026-12-20, before the fix) the CLK_REF periods over edges 3 to 8 were up to 0.6 ns short of the crystal's zero-crossing period while the gain stage's baseline settled. The timer cells now carry larger timing capacitors (cside 9u), and the hold is 51 ns in tia_step at typical.

## TIA jitter

**The TIA's jitter missed 90 ps at 1.08 V and 85 C.** The crossings record gave 95.2 ps at ff and 91.2 ps at ss there, against 76 to 82 ps at the three corners. Most of the rise is the supply. The START step is VDD + V_M, so the ringing current at 1.08 V is about 18% below that at 1.32 V, and the jitter rises by as much. A breakdown of the integrated .noise at ff, 1.08 V, 85 C (a scratch copy of the tia_noise run, 2026-12-21) put 40% of the squarer-input noise power in the core inverter, 37% in R_F and 14% in the 100 ohm resistor that stood in for the driver holding XO, whose noise reaches XI through C0. The core is now 1.5 times wider at the same length, and the driver's START switch, which holds XO while the TIA calibrates, is four times wider (about 15 ohm). The TIA's supply current at typ went from 1.44 to 2.29 mA. tia_noise now has the real driver and an idle Pierce core on XI and XO in place of the resistor. The Pierce amplifier's gate adds to the capacitance at XI, so the real neighbours cost about 3.5 ps against the resistor. On the extracted core the jitter is 85.7 ps at ss and 86.7 ps at ff, 1.08 V, 85 C (run x-crossings-tia), and both crossings are rows of the sign-off.

## Power-down

**pd counted two of the macro's three supply pins.** The bench summed the currents of VDD and VDRV while its reference stayed on, and the mirror's input branch passes IREF to VSS, so the macro drew 10 to 11 uA at its IREF pin that no figure showed. Opening the branch cannot stop a current source, because the bench's ideal source would then drive the pin above the rail, or into VDD through a junction. The reference must be off in power-down, as the system's bias block powers down with the macro. Every bench with PD now stops its reference while PD is high, and pd prints the current of every pin and V(IREF). At fast it gives 1.30 uA from VDD, 0.09 uA back into VDRV from the clamped XO, no current at IREF and 0.3 mV on the pin. With every pin counted by its magnitude that is 1.39 uA (run b2-pd-fast), against 1.12 uA before the wider TIA core and START switch.

## Measurements

**The line's post script passed samples that never decoded.** line_post printed inj_error_ppm whatever code_error said, and the sequencer closes the ring on an invalid code, so a sample that raised code_error could still meet injection_error_mismatch. The script now prints decoded, and it prints no injection error unless code_error stayed low and every stage has exactly one selected tap. tests/line_post.test runs it on synthetic runs, decoded and not.

## Whole circuit

**The Pierce core's detector coupling fed the TIA during calibration.** The Pierce core couples XI onto its amplitude detector through 2 pF, and with the core off the detector side is tied to the rail through about 84 kOhm. The START step on XI then drove about 7 uA through that high-pass, decaying over about 170 ns, into the TIA that has to read a ringing current of about 1.2 uA. In the whole circuit at typical the CLK_REF periods were 1,167 ps short of the crystal's on the first edge after the TIA's release and still 108 ps short on the period stage 3 latched, stage 3 fell out of range, and code_error was raised (calibration, 2026-12-21); the TIA's own bench, which has no Pierce core, gave a few ps. With the Pierce core attached to that bench the same periods came out 3.4 ns to 64 ps long. A transmission gate now opens the coupling while EN is low, with its open side grounded (left floating, it stopped the pd bench at fast), and the bench with the Pierce core attached gives 3.6, 2.6 and 2.1 ps on the periods that stages 1, 2 and 3 latch (typ). Shorting the load capacitors' floating bottom plates was tried first and changed nothing.

## Simulation cost

**The whole-circuit bench does not fit CI.** The first cut had 2,864 MOS instances in the whole-circuit run and took 2 h 26 min at typical for START to the end of injection. Device evaluation takes most of the CPU, at 7 to 13 us per instance and Newton iteration on this machine, the more the busier the machine; d_cosim and its bridges cost nothing measurable. The reworked line, the sampler bank and the connect modules bring the macro to 1,848 instances, but the line bench still spent 33.6 min of CPU on 1.8 us at fast (91,906 iterations, 2026-12-21), and the calibration runs of the CI run of ae9d0f7 took 47.5 to 58.6 min on 2.8 us. That puts the whole 12.2 us at three and a half to four hours, so `top` stays in `benches/long-runs.toml` and CI runs `calibration`. At a 200 ps step a line sample took 13 to 16 min with four other runs beside it (see Time step control above). The thirty mismatch samples were put into the sign-off configuration (commit fa0bf54). signoff runs the rows in the order of the specification's file, whose mismatch row comes before the project's calibration rows, so a clean-clone run did the thirty samples first, eight at a time, at 13 to 22 min each. It was stopped after them at 74 min, with the three calibration runs of 47 to 59 min still to come, which would have taken it to about two hours. The line bench went back to `benches/long-runs.toml`, and its samples are recorded in the line mismatch record. The levers left are fewer devices in the line (its sampler bank and switches alone are 424 instances) and cells past the selected taps that stop toggling, since every edge through the 76 cells adds time steps.

## Crystal pins and rails

**Rail bounce from the delay line reaches XI through C0.** The whole circuit latched rising stage-3 periods 84 ps short of the crystal's at typical and 35 ps short at slow (calibration, runs b4-cal-typ and b4-cal-slow, 2026-12-22), while tia_step gave a few ps. The line draws its switching current from VDD and returns it through VSS, so both on-chip rails move by the rail resistance times that current. Ammeters on each block's supply in a 1.35 us cut of the calibration deck at typical (b4diag amm-typ) put the bursts in the line, up to 1.5 pC within a few ns of a CLK_REF edge; the sequencer's output cells, the driver and the Pierce core drew almost nothing. While the TIA calibrates, STEP holds XO on VSS, but XI sits at the TIA core's trip point, about halfway between the rails, so every bump drives a current through C0 into XI. The bursts differ from edge to edge: at rising edge 9, where stage 2 is decoded, the line drew 1.47 pC against 0.18 pC at the falling edge after it, and the CLK_REF edges 9.5 and 10 came out about 40 and 60 ps early. Cuts of the same deck at typical gave these rising and falling stage-3 periods against the crystal (ps):

| Run (b4diag) | Change, diagnostic only | Rising | Falling |
|---|---|---|---|
| base-typ | none | -84.2 | +5.5 |
| idealrails-typ | 1 mOhm rails | +8.0 | -5.1 |
| xoquiet-typ | START switch returned to board ground | +13.1 | -8.9 |
| tiaclean-typ | TIA on an ideal rail from VSS; XI follows VSS and its pads carry the bounce | +48.4 | -15.5 |
| padvss-typ | XI and XO pads on VSS | -118.9 | +8.9 |
| drvgate-typ | driver's clock inputs gated by EN | -81.5 | +10.2 |
| rcsel25-typ, rcsel40-typ | stage-2 selects slowed by 25 and 40 ns | -78.3, -77.6 | +7.2, +6.9 |

XO has to stay within a few ohms of a rail for the ringing, and XI has to sit at the trip point, so C0 sees the bounce whichever way the TIA's rail is filtered; an RC on the TIA's 2 mA would need nanofarads to reach 10 MHz. Putting the TIA, the driver and the Pierce core on their own ground pin left -26.2 ps at slow (vssa-slow), because VDD still moved the trip point. On their own supply pair, with 0.5 ohm in each rail as the others, the stage-3 periods were +6.4 / -7.4 ps at typical, +5.9 / +0.5 ps at slow and -0.2 / -3.8 ps at fast (ana-typ, ana-slow, ana-fast), and every period from edge 5 on stayed within 12 ps. The macro now has that pair, VDDA and VSSA, with the TIA (behind its header), the CLK_OUT buffer, the driver and the Pierce core on it. The calibration bench gives +9.9 / -7.3 ps at typical, +6.4 / +1.8 ps at slow and +0.1 / -3.1 ps at fast (runs pshunt-typ, -slow and -fast, 2026-12-22). With 50 mOhm shared before the split in each path, cuts gave -4.0 / -5.6 ps at typical and +2.5 / +2.0 ps at slow (runs shared-typ and shared-slow), so the README asks for pads of their own that meet VDD and VSS only at the board supply. A capacitor of about 4.5 pF from XI to VDD would cancel the C0 term, but it adds about half again to the capacitance at XI, and the jitter at 1.08 V and 85 C has 3 to 5 ps of margin, so it was not tried. The cuts ran on the schematic TIA core, the sign-off runs on its extraction.

**The TIA in RUN loaded the Pierce core.** With the TIA attached to XI in the pierce bench, as it is in the macro, rneg_ratio came out at 3.30 / 3.66 / 2.66 at typical / slow / fast (runs b4-pierce-typ, -slow and -fast), below 3 at fast. An .ac run of that bench at fast (build/b4pierce) gave 3.78 without the TIA, 3.28 with the TIA and its RUN switch held open, and 2.66 with it closed: the idle core on XI costs 0.50 of it and the RUN path 0.62, because XI reached the self-biased gain stage through the full 2 pF coupling capacitor. In RUN, XI now reaches the coupling capacitor through 0.2 pF, and the switch's far side is grounded outside RUN. rneg_ratio is 3.59 / 3.86 / 3.29 (runs b4-pierce2-typ, -slow and -fast), tia_step still meets its rows (runs b4-tstep2-*), and the jitter at 1.08 V and 85 C is 85.5 ps at slow and 86.7 ps at fast (runs b4-noise-slow and -fast).

**Stage 3's rising code saturated at fast in the whole circuit.** The calibration run at fast raised code_error at the ring closure and never injected (run b4-cal-fast, 2026-12-22). Its samplers had reached all 28 stage-3 taps on the rising pair, against code 20 on the falling pair, so the rising code sat at the top, which the sequencer rejects. Cuts of the same deck with and without the RUN coupling of the Pierce note above read the same rising code (b4diag codes-fast and codesnoxcr-fast), so the cause lay elsewhere in the tree of commit dbec034. It was the bench's reference. Stopping the reference in power-down had also removed its 10 MOhm shunt to the reference rail, which lowered IREF by 0.65% at fast. Cuts to 1.35 us at fast decoded with the old TIA and the old reference (e-old), raised code_error with the old TIA and the new reference (e-core), and decoded again on the new tree once the 10 MOhm was back (e-shunt). With the analog supply pair the same held: code_error without the 10 MOhm (pair-fast), decoded with it (pshunt-fast). The benches now model the reference as a source with 10 MOhm of output resistance that stops while PD is high, as it was modelled before. The fast corner's decode therefore rests on a residue that 0.65% of IREF moves past the top of stage 3, whose span at fast is 2.64 stage-2 elements against the two elements of the residue window plus the rise-fall split. That margin belongs to the line, not to the TIA.

## Pierce core and model

**The amplitude loop regulated above 200 uA.** With 2 pF coupling XI onto the detector gates, R_neg at 200 uA was still 117 ohm after 20 us at typical (hand run pa-exp2), so the loop settled well above the target. The coupling is now 2.5 pF, and the long settling run from 1.2 of the target settles at about 205 uA (pa-settle-typ-1p2).

**The pierce bench's short runs read low near the target.** Each copy starts with the crystal kicked to a share of 200 uA, and near the target the kick makes the detector switch the core off for about 1.5 us. The windows then fall in the recovery, and im_ss_ua reads 169 uA at typical against about 205 uA settled. Shunts across the pins and the filter, opened after 0.5 or 2 us, did not bring the copies to the settled state (pa-new1 to pa-new3, pa-chk), and copies long enough to read it would cost about three times the bench. Kicks at 0.8 and 0.9 of the target read 174 and 94 ohm against 198 and 155 ohm settled, and 179 uA in all (probe-0p8-0p9-typ, 2026-12-22). The settled amplitude comes from pierce_settle, and the row stays open.

**An ideal source on the start detector's latch stopped the slow operating point.** The start copies hold det below its trip point. Straight on det, the operating point failed at slow and the run used up signoff's 30 minutes. The source now sits behind 1 kOhm. With that bench the fast corner stopped on "Timestep too small" at 1.709 us in a run copy (pa-pierce-fast, and again in the clean-clone CI run of commit 29c5afc, which also failed the model bench at fast). 10 kOhm in place of 1 kOhm ran through at fast, but the detector's current then lifted det far enough to trip the start detector in its copies, and trip_frac fell from 0.81 to 0.28 at typical and to -0.08 at fast (runs pierce-10k-typ and -fast, 2026-12-22). The bench now keeps 1 kOhm and takes a maximum step of 150 ps.

**A nodeset lost to the start detector's latch.** A run of pierce_settle from 0.5 of the target with a nodeset holding det low still started at run bias, because the latch kept det high through the operating point (pa-settle-typ-0p5s). The deck now sets det low with .ic.

**The line bench's supply current could not be measured.** A meas of i(Vdd) in the line bench failed because the deck saves only named vectors, which voided three runs of the line at the start of the model work. i(Vdd) is now saved.

**The model fault's check stopped before it tested start-up.** tests/startup_check.tcl ran tia_noise through `signoff sim`, which exits non-zero when a row misses, and with the planted fault the jitter row always misses. The clean-clone CI run of 29c5afc therefore failed the fault small_coupling_capacitor with no start-up figure. The check now reads the jitter from the run log whatever the exit code, and fails if the log holds none.
