* tia: ringing-current amplifier and squarer that makes CLK_REF
.subckt tia VDD VSS EN HOLD RUN VBN VBP XI CLK_REF

* control inverters
XMEI_N enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEI_P enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRI_N runb RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRI_P runb RUN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold timer
* enb discharges an rppd and cap_cmim node, and rel rises once it falls below
* the inverter's trip point. rppd keeps the hold within 30 to 60 ns because
* its sheet resistance moves little with temperature.
XRT enb tdel VSS rppd w=0.5e-6 l=113e-6 m=1
XCT tdel VSS cap_cmim w=25.8u l=25.8u m=1
XMTI_N rel tdel VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTI_P rel tdel VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLI_N rel_n rel VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLI_P rel_n rel VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* act: released and not in HOLD; hold_s holds the gain stage
XMA_NA act rel_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA_NB act HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA_PA actp rel_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA_PB act HOLD actp VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAI_N hold_s act VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAI_P hold_s act VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAB_N hold_sb hold_s VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAB_P hold_sb hold_s VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* holdb for the dummy enable
XMHI_N holdb HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHI_P holdb HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* core enable: EN, not HOLD, not RUN
XMX_NA core_en enb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX_NB core_en HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX_NC core_en RUN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX_PA xp1 enb VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMX_PB xp2 HOLD xp1 VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMX_PC core_en RUN xp2 VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMXI_N core_enb core_en VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXI_P core_enb core_en VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* core hold: core enabled and not yet released
XMCH_NA core_hold core_enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCH_NB core_hold rel VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCH_PA chp core_enb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCH_PB core_hold rel chp VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dummy enable: EN, HOLD, not RUN
XMY_NA dummy_en enb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMY_NB dummy_en holdb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMY_NC dummy_en RUN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMY_PA yp1 enb VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMY_PB yp2 holdb yp1 VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMY_PC dummy_en RUN yp2 VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* run switch control: RUN and EN
XMU_NA rsw runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU_NB rsw enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU_PA rup runb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU_PB rsw enb rup VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUI_N rswb rsw VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUI_P rswb rsw VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Core. XI is wired straight to its input, since a series switch at XI would
* add its own thermal noise at the most sensitive node. The core leaves XI by
* turning off, with R_F opened at FB, and the dummy takes over its current.
XCORE VDD VSS core_en core_hold XI core_out fb tia_core
XMRF_N core_out core_en fb VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMRF_P core_out core_enb fb VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* dummy core, diode-connected, on in HOLD so that the supply load stays put
XMDN dummy dummy dsn VSS sg13_lv_nmos w=60u l=0.5u ng=12 as=13.3p ad=11.4p ps=79.7u pd=64.6u
XMDP dummy dummy VDD VDD sg13_lv_pmos w=300u l=0.5u ng=60 as=58.9p ad=57p ps=337u pd=322.8u
* footer split in two so that the stack cuts its leakage in power-down
XMDE1 dsn dummy_en dsm VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=25p ad=22.8p ps=145u pd=129u
XMDE2 dsm dummy_en VSS VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=25p ad=22.8p ps=145u pd=129u

* gain stage input select: core output while calibrating, XI in RUN. The core
* side is wide because its thermal noise adds directly to the core's output
XMSC_N core_out runb cin VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMSC_P core_out RUN cin VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMSR_N XI rsw xrun VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSR_P XI rswb xrun VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSG xrun rswb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* RUN coupling, 0.2 pF. Through the 2 pF alone, the self-biased gain stage loaded XI
* resistively and cut the Pierce core's negative resistance by a fifth at fast
XCR xrun cin cap_cmim w=11.5u l=11.5u

* coupling capacitor, 2 pF against about 0.5 pF at the gain stage input
XCC cin g cap_cmim w=36.5u l=36.5u

* gain stage, about 0.3 mA and a gain near 30 at typ; stacked footer for leakage
XMG_N go g gsn VSS sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMG_P go g VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMG_E1 gsn EN gsm VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMG_E2 gsm EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* self-bias resistor; with the stage gain it puts the high-pass at 4.4 to 6.9 MHz
XRB go g VSS rppd w=0.5e-6 l=320e-6 m=1
* band limit, so the stage's own wideband noise stays below the core's
XCG go VSS cap_cmim w=22.4u l=22.4u
XMGH_N g hold_s go VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGH_P g hold_sb go VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* two RC low-pass sections, about 7 MHz together, in rppd for its small
* temperature coefficient; with the high-pass they hold the noise bandwidth
* near the ringing frequency, which sets the jitter
XRL1 go lp1 VSS rppd w=0.5e-6 l=23.5e-6 m=1
XCL1 lp1 VSS cap_cmim w=21u l=21u
XRL2 lp1 lp2 VSS rppd w=0.5e-6 l=23.5e-6 m=1
XCL2 lp2 VSS cap_cmim w=21u l=21u

* squarer input inverter, the gain stage scaled by 1/8. It has no hold switch of
* its own: shorted in hold it would pull the held gain stage off its trip point,
* and that step would decay through the high-pass after release and move edges.
* Held, its input sits at the gain stage's trip point, which is its own.
XMS1_N s1o lp2 s1n VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_P s1o lp2 VDD VDD sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMS1_E s1n EN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* squarer latch: inverter with a weak long-channel keeper for hysteresis. The
* trip levels must stay near the centre of the swing, because the ringing decays
* by 0.17% a cycle at slow and an edge tripped at a fraction of the amplitude
* walks later every cycle (20 ps a period with a 0.3u/1u keeper).
XMS2_N s2o s1o VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2_P s2o s1o VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMK_N s1o s2o VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK_P s1o s2o VDD VDD sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output arming: CLK_REF waits after the release until s2o has been low once.
* Held, the squarer latch can rest high, and CLK_REF would then rise at the
* release with an edge the sequencer counts. s2ob rather than s1o sets the arm,
* because a slow s1o armed it before s2o fell and let a runt pulse through.
XMWS_N s2ob s2o VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWS_P s2ob s2o VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW_NA armb act wn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW_NB wn arm VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW_NC wn s2ob VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW_PA armb act VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW_PB armb arm wp VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW_PC wp s2ob VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMWI_N arm armb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWI_P arm armb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output gate, CLK_REF low unless armed
XMO_NA clk_n s2o on1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO_NB on1 arm VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO_PA clk_n s2o VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO_PB clk_n arm VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOI_N CLK_REF clk_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOI_P CLK_REF clk_n VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* wire estimates
CWFB fb VSS 5f
CWD dummy VSS 10f
CWCO core_out VSS 10f
CWCI cin VSS 5f
CWG g VSS 5f
CWGO go VSS 5f
CWS1 s1o VSS 2f
CWS2 s2o VSS 2f
CWCK CLK_REF VSS 10f
CWHS hold_s VSS 10f
CWHB hold_sb VSS 10f
CWX core_en VSS 10f
CWXB core_enb VSS 10f
CWCH core_hold VSS 5f
.ends tia
