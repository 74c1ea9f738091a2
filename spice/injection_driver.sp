* injection_driver: antiphase crystal drive on VDRV, START step and power-down clamps
.subckt injection_driver VDD VSS VDRV EN CLK STEP CLAMP PD XI XO

* input inverters
XMN1 clkb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 clkb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 clkd clkb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 clkd clkb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clamp gate, NOR(CLAMP, PD): PD forces the clamps while the sequencer is unpowered
* and its CLAMP output sits at 0 V
XMN4 clampb CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 clampb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 clampm CLAMP VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.23p ps=3.08u pd=1.58u
XMP5 clampb PD clampm VDD sg13_lv_pmos w=1.2u l=0.13u as=0.23p ad=0.408p ps=1.58u pd=3.08u

* XI gates: NAND(EN, clkb) for the PMOS, NOR(enb, clkb) for the NMOS, so XI is CLK inverted
XMNA1 pgi EN nai VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=1.52p ps=16.68u pd=8.38u
XMNA2 nai clkb VSS VSS sg13_lv_nmos w=8u l=0.13u as=1.52p ad=2.72p ps=8.38u pd=16.68u
XMPA1 pgi EN VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPA2 pgi clkb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB1 ngi enb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB2 ngi clkb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1 nbi enb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
XMPB2 ngi clkb nbi VDD sg13_lv_pmos w=4u l=0.13u as=0.76p ad=1.36p ps=4.38u pd=8.68u

* XO gates: the same on clkd, so XO follows CLK
XMNC1 pgo EN nao VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=1.52p ps=16.68u pd=8.38u
XMNC2 nao clkd VSS VSS sg13_lv_nmos w=8u l=0.13u as=1.52p ad=2.72p ps=8.38u pd=16.68u
XMPC1 pgo EN VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC2 pgo clkd VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMND1 ngo enb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND2 ngo clkd VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD1 nbo enb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
XMPD2 ngo clkd nbo VDD sg13_lv_pmos w=4u l=0.13u as=0.76p ad=1.36p ps=4.38u pd=8.68u

* output devices on VDRV. The PMOS wells sit on VDD, not VDRV, because XO is clamped
* to VDD in power-down and would otherwise forward-bias the drain junction.
* The PMOS only has VDRV of gate drive, hence its width, for under 250 ohm at slow.
* Its channel is 0.3 um because the clamped XO makes it the source at zero Vgs in
* power-down, and at 0.13 um it leaked 0.29 uA into VDRV at the fast corner
XMPXI XI pgi VDRV VDD sg13_lv_pmos w=240u l=0.3u ng=32 as=42.84p ad=40.8p ps=279u pd=270.4u
XMNXI XI ngi VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=1.36p ps=10.68u pd=6.68u
XMPXO XO pgo VDRV VDD sg13_lv_pmos w=240u l=0.3u ng=32 as=42.84p ad=40.8p ps=279u pd=270.4u
XMNXO XO ngo VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=1.36p ps=10.68u pd=6.68u

* START step, XO to VSS (about 15 ohm). It holds XO while the TIA calibrates, and its
* channel noise reaches XI through C0, so it is four times wider than the step needs
XMST XO STEP VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=6.12p ad=5.44p ps=30u pd=26.7u

* power-down clamps, about 2 kOhm each so leftover ringing decays within the power-down time
XRCI XI ci VSS rhigh w=1e-6 l=1.3e-6 m=1
XMCI ci CLAMP VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCP ci PD VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRCO XO co VSS rhigh w=1e-6 l=1.3e-6 m=1
XMCO co clampb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire estimates
CWXI XI VSS 20f
CWXO XO VSS 20f
CWPGI pgi VSS 20f
CWNGI ngi VSS 5f
CWPGO pgo VSS 20f
CWNGO ngo VSS 5f
CWCK clkb VSS 3f
CWCD clkd VSS 3f
CWEN enb VSS 3f
CWCB clampb VSS 2f
CWCM clampm VSS 1f
.ends injection_driver
