* Track-and-hold

.subckt hold IN OUT TRACK TRACKB VDD VSS

* track switch
* transmission gate at L = 0.5 um, under 5 kohm from 0.33 V to 0.85 V at ss_cold
XMTN IN TRACK OUT VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMTP IN TRACKB OUT VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* half-size dummies on the hold side take back the channel charge
XMDN OUT TRACKB OUT VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDP OUT TRACK OUT VDD sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* hold capacitor
* 40 pF: kT/C and the rundown's 0.125 V/us with 5 uA; four 10 pF squares
XCH1 OUT VSS cap_cmim w=81.6e-6 l=81.6e-6
XCH2 OUT VSS cap_cmim w=81.6e-6 l=81.6e-6
XCH3 OUT VSS cap_cmim w=81.6e-6 l=81.6e-6
XCH4 OUT VSS cap_cmim w=81.6e-6 l=81.6e-6

* wire load estimate
Cw_IN IN VSS 0.1p
.ends hold
