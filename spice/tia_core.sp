* tia_core: shunt-feedback inverter TIA core with hold switch
.subckt tia_core VDD VSS EN HOLD IN OUT FB

* gain inverter, L=0.5u for a core gain above 30, widths for gm near 15 mS at typ
* and a trip point near VDD/2; 5u fingers, because wider single fingers lose current
XMN OUT IN vsn VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMP OUT IN VDD VDD sg13_lv_pmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u

* enable footer, wide for about 20 mV at 1.2 mA. With EN low the PMOS lifts OUT
* to VDD and the current stops, so no header is needed (the tia opens FB then)
XMEN vsn EN VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* R_F, 20 kOhm of rsil in eight equal segments so the meander's distributed
* capacitance is simulated. Its output end is the pin FB, tied to OUT in the tia,
* so that tia_loop can break the loop between the two on this cell
XRF1 FB rf1 VSS rsil w=0.5e-6 l=184.5e-6 m=1
XRF2 rf1 rf2 VSS rsil w=0.5e-6 l=184.5e-6 m=1
XRF3 rf2 rf3 VSS rsil w=0.5e-6 l=184.5e-6 m=1
XRF4 rf3 rf4 VSS rsil w=0.5e-6 l=184.5e-6 m=1
XRF5 rf4 rf5 VSS rsil w=0.5e-6 l=184.5e-6 m=1
XRF6 rf5 rf6 VSS rsil w=0.5e-6 l=184.5e-6 m=1
XRF7 rf6 rf7 VSS rsil w=0.5e-6 l=184.5e-6 m=1
XRF8 rf7 IN VSS rsil w=0.5e-6 l=184.5e-6 m=1

* hold switch, IN to OUT; a few hundred ohms settles the held input in a few ns
XMHN IN HOLD OUT VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMHP IN holdb OUT VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMIN holdb HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP holdb HOLD VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire estimates
CWIN IN VSS 20f
CWOUT OUT VSS 20f
CWSN vsn VSS 10f
CWH holdb VSS 2f
.ends tia_core
