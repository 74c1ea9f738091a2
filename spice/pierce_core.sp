* pierce_core: amplitude-regulated Pierce amplifier with start bias and switched loads
.subckt pierce_core VDD VSS EN LOADS HOLD VBN VBP XI XO

* control inverters
XMNE enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPE enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* HOLD falling edge, delayed about 100 ns (rst) and about 0.8 us (det reset).
* The drivers let go with XI and XO at 0 and VDRV, far from the bias point
XRH1 HOLD h1 VSS rhigh w=0.5e-6 l=92.6e-6 m=1
XCH1 h1 VSS cap_cmim w=18.26u l=18.26u m=1
XMN5 h1b h1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP5 h1b h1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN6 rst h1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP6 rst h1b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRH2 rst h2a VSS rhigh w=0.5e-6 l=84.6e-6 m=1
XRH3 h2a h2b VSS rhigh w=0.5e-6 l=84.6e-6 m=1
XRH4 h2b h2c VSS rhigh w=0.5e-6 l=84.6e-6 m=1
XRH5 h2c h2 VSS rhigh w=0.5e-6 l=84.6e-6 m=1
XCH2 h2 VSS cap_cmim w=25.8u l=25.8u m=1
XMN7 detrstb h2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP7 detrstb h2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* restore pulse, NOR(HOLD, h1b): high for the 100 ns after HOLD falls
XMN8 restore HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN9 restore h1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP8 nr1 HOLD VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.23p ps=3.08u pd=1.58u
XMP9 restore h1b nr1 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.23p ad=0.408p ps=1.58u pd=3.08u
XMN10 restoreb restore VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP10 restoreb restore VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* amplifier, wide for gm/Id near 23 at the run current
XMN1 XO XI src VSS sg13_lv_nmos w=80u l=0.5u ng=16 as=14.6p ad=13.6p ps=98.24u pd=88.16u
* footer, so that the drivers never see the amplifier while EN is low (about 15 ohm)
XMNF src EN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=7.48p ad=6.8p ps=48.84u pd=44.08u

* run starving device, 23 times the ctl diode (about 80 uA with no swing)
XMPR XO ctlf VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=6.8p ad=5.44p ps=39.4u pd=35.44u
* start group, twice the run device, switched at its drain to keep the switch out of the
* mirror's source and its Vgs exact
XMPS ps ctlf VDD VDD sg13_lv_pmos w=64u l=1u ng=8 as=12.24p ad=10.88p ps=76.06u pd=70.72u
XMPW XO trip ps VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=4.08p ad=2.72p ps=21.36u pd=17.36u

* dc bias, 1 MOhm of rhigh from XO to XI; the switch opens it while EN is low, because
* in power-down XO is clamped to VDD and XI to VSS
XRF1 XO rf1 VSS rhigh w=0.5e-6 l=84.6e-6 m=1
XRF2 rf1 rf2 VSS rhigh w=0.5e-6 l=84.6e-6 m=1
XRF3 rf2 rf3 VSS rhigh w=0.5e-6 l=84.6e-6 m=1
XRF4 rf3 rf4 VSS rhigh w=0.5e-6 l=84.6e-6 m=1
XMTN rf4 EN XI VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTP rf4 enb XI VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias restore, XI shorted to XO through about 2 kOhm during the restore pulse, so the
* amplifier finds its trip point in tens of ns instead of R_F C1 (about 20 us)
XMRN XO restore rsx VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP XO restoreb rsx VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRRS rsx XI VSS rhigh w=1e-6 l=1.2e-6 m=1

* load capacitors, 20 pF each
XC1 XI c1b cap_cmim w=57.74u l=57.74u m=4
XC2 XO c2b cap_cmim w=57.74u l=57.74u m=4
XMC1 c1b LOADS VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=7.48p ad=6.8p ps=48.84u pd=44.08u
XMC2 c2b LOADS VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=7.48p ad=6.8p ps=48.84u pd=44.08u

* detector bias, a quarter VBN unit into a wide PMOS diode, so the detectors run
* near weak inversion and their mean current rises steeply with the swing
XMNB vbd VBN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB vbd vbd VDD VDD sg13_lv_pmos w=32u l=0.5u ng=2 as=8.16p ad=5.44p ps=40.7u pd=34.7u
XMPV vbd EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* XI AC-coupled onto the detector gates (2.5 pF against about 0.3 pF of gate). The share of
* the XI swing that reaches the gates sets the regulated swing: with 2 pF, R_neg at 200 uA was
* still 117 ohm after 20 us at typ, well above Rm. The coupling is opened while EN is low:
* with dg tied to the rail through about 84 kOhm, the START step on XI drove about 7 uA
* through it, decaying over 170 ns, into the TIA that must read the ringing.
* The open side is grounded, because left floating in power-down it stopped the pd bench.
XMCN XI EN xcc VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCP XI enb xcc VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCG xcc enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCC xcc dg cap_cmim w=40.8u l=40.8u m=1
XRD dg vbd VSS rhigh w=0.5e-6 l=31e-6 m=1
* dg pulled to VDD during the detector reset. The drivers swing XI by VDRV, which
* would otherwise turn the core off and leave it off for about 1 us after HOLD falls.
* A switch to vbd has too little gate drive at the slow corner
XMPH dg detrstb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* amplitude loop. The detector current is subtracted from a VBN copy at ctl and the
* ctl diode carries the rest, so the core current falls as the swing grows. The
* 250 kOhm and 2 pF filter (0.5 us) keeps the 10 MHz ripple off the core gates and
* is far faster than the envelope, which moves with about 100 us near the target
XMDA ctl dg VDD VDD sg13_lv_pmos w=32u l=0.5u ng=2 as=8.16p ad=5.44p ps=40.7u pd=34.7u
XMNS ctl VBN VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMPX ctl ctl VDD VDD sg13_lv_pmos w=1.4u l=1u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMPU ctl EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCT ctl VDD cap_cmim w=36.5u l=36.5u m=1
XRT ctl ctlf VSS rhigh w=0.5e-6 l=84.6e-6 m=1
XCF ctlf VDD cap_cmim w=36.5u l=36.5u m=1

* start detector, a second copy against about 4 uA from VBN on det, so it trips a
* little below the regulated swing
XMDT det dg VDD VDD sg13_lv_pmos w=32u l=0.5u ng=2 as=8.16p ad=5.44p ps=40.7u pd=34.7u
XMNR det VBN VSS VSS sg13_lv_nmos w=1.7u l=2u as=0.58p ad=0.58p ps=4.08u pd=4.08u
XCD det VSS cap_cmim w=36.5u l=36.5u m=1

* reset and latch; the reset NMOS must beat the latch PMOS
XMN11 detrst detrstb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP11 detrst detrstb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRS det detrst VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPL det detb VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN12 detb det VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP12 detb det VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN13 trip detb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP13 trip detb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
CWXI XI VSS 20f
CWXO XO VSS 20f
CWSRC src VSS 10f
CWPS ps VSS 10f
CWC1 c1b VSS 10f
CWC2 c2b VSS 10f
CWDG dg VSS 2f
CWVB vbd VSS 5f
CWCT ctlf VSS 10f
CWDET det VSS 5f
CWDB detb VSS 2f
CWTR trip VSS 5f
CWEN enb VSS 2f
CWH1 h1b VSS 2f
CWRS rst VSS 2f
CWDR detrstb VSS 2f
CWDS detrst VSS 2f
CWRE restore VSS 2f
.ends pierce_core
