* Track-and-hold

.subckt hold IN OUT TRACK TRACKB VDD VSS

* track resistor
* 5.0 kohm with the 80 pF sets the 0.4 us track pole; rppd, so the pole is linear
XRT IN MID VSS rppd w=2e-6 l=38.42e-6

* track switch
* The PMOS barely conducts at ss_cold with its body at VDD, so the NMOS alone
* keeps the switch under 5 % of XRT up to 0.70 V there.
XMTN MID TRACK OUT VSS sg13_lv_nmos w=120u l=0.5u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
XMTP MID TRACKB OUT VDD sg13_lv_pmos w=120u l=0.5u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u

* half-size dummies on the hold side take back the channel charge
XMDN OUT TRACKB OUT VSS sg13_lv_nmos w=60u l=0.5u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u
XMDP OUT TRACK OUT VDD sg13_lv_pmos w=60u l=0.5u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u

* hold capacitor
* 76 pF with the track switch and wiring: kT/C, and 1.31 mV a code with the
* 10 uA rundown, so 240 fC (1.27 mV per fC at the hold) converts below 255
* with its longer comparator delay; seven 10 pF squares and one of 4.5 pF
XCH1 OUT VSS cap_cmim w=81.6e-6 l=81.6e-6
XCH2 OUT VSS cap_cmim w=81.6e-6 l=81.6e-6
XCH3 OUT VSS cap_cmim w=81.6e-6 l=81.6e-6
XCH4 OUT VSS cap_cmim w=81.6e-6 l=81.6e-6
XCH5 OUT VSS cap_cmim w=81.6e-6 l=81.6e-6
XCH6 OUT VSS cap_cmim w=81.6e-6 l=81.6e-6
XCH7 OUT VSS cap_cmim w=81.6e-6 l=81.6e-6
XCH8 OUT VSS cap_cmim w=54.8e-6 l=54.8e-6

* wire load estimate
Cw_IN IN VSS 0.1p
Cw_MID MID VSS 0.2p
.ends hold
