* tia_core: shunt-feedback inverter TIA core with hold switch
.subckt tia_core VDD VSS EN HOLD IN OUT FB

* gain inverter, L=0.5u for a core gain above 30, widths for gm near 22 mS at typ,
* which keeps the jitter under 90 ps at 1.08 V and 85 C, and a trip point near VDD/2;
* 5u fingers, because wider single fingers lose current
XMN OUT IN vsn VSS sg13_lv_nmos w=60u l=0.5u ng=12 as=13.3p ad=11.4p ps=79.7u pd=64.6u
XMP OUT IN VDD VDD sg13_lv_pmos w=300u l=0.5u ng=60 as=58.9p ad=57p ps=337u pd=322.8u

* enable footer, wide for about 20 mV at 1.8 mA. With EN low the PMOS lifts OUT
* to VDD and the current stops, so no header is needed (the tia opens FB then)
XMEN vsn EN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=25p ad=22.8p ps=145u pd=129u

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

.ends tia_core
