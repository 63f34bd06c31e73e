* CSA gate bias lines

.subckt csabias IB PFOLD PCAS NCAS NICAS NSINK PRECH PRECHB VDD VSS

* reference diode
* 2 uA from the bias block, copied 1:1 into each NMOS branch
XMNR IB IB VSS VSS sg13_lv_nmos w=3.2u l=2u ad=1.09p as=1.09p pd=7.08u ps=7.08u

* folding-source replica
* A 1/170 copy of the four units at 2 uA. Its resistor is 98 times theirs rather than 170, because the
* narrow copy needs more Vsg than the wide units at the same density.
* The NMOS diode in its drain lifts NG one Vgs above PREF to gate the PFOLD filter resistor.
XMNF PREF IB VSS VSS sg13_lv_nmos w=3.2u l=2u ad=1.09p as=1.09p pd=7.08u ps=7.08u
XRPR VDD PRS VSS rppd w=0.5e-6 l=50e-6
XMPR NG PREF PRS VDD sg13_lv_pmos w=2.26u l=0.5u ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMNG NG NG PREF VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* replica helper
* Forty more replicas of the same geometry join PREF while PRECH is high. They cut the line's
* source impedance fortyfold, so the 160 pF PFOLD capacitor settles inside a long reset.
* Each keeps its own level shift, so PREF does not move when they leave.
XMNFH PFH IB VSS VSS sg13_lv_nmos w=3.2u l=2u m=40 ad=1.09p as=1.09p pd=7.08u ps=7.08u
XSNF PREF PRECH PFH VSS sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRPRH VDD PRSH VSS rppd w=20e-6 l=50e-6
XMPRH NGH PREF PRSH VDD sg13_lv_pmos w=2.26u l=0.5u m=40 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMNGH NGH NGH PGH VSS sg13_lv_nmos w=4u l=0.5u m=40 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSPH PGH PRECH PREF VSS sg13_lv_nmos w=32u l=0.5u ng=4 ad=4.8p as=7.2p pd=34.4u ps=51.6u

* output-cascode replica
* 103 kohm of rppd and a 1/15 copy of XMPK, so PCAS puts FOLD near VDD - 0.27 V: 0.1 V for the folding
* resistors and 0.17 V for the units.
XMNC PCASR IB VSS VSS sg13_lv_nmos w=3.2u l=2u ad=1.09p as=1.09p pd=7.08u ps=7.08u
XRPC1 VDD PC1 VSS rppd w=0.5e-6 l=100e-6
XRPC2 PC1 PCS VSS rppd w=0.5e-6 l=100e-6
XMPC PCASR PCASR PCS VDD sg13_lv_pmos w=12.8u l=1u ng=2 ad=2.18p as=3.3p pd=14u ps=20u

* output-cascode helper
* ten copies while PRECH is high, as for PREF, so the 20 pF PCAS capacitor settles in a long reset
XMNCH PCN IB VSS VSS sg13_lv_nmos w=3.2u l=2u m=10 ad=1.09p as=1.09p pd=7.08u ps=7.08u
XSNC PCASR PRECH PCN VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRPCH1 VDD PCH1 VSS rppd w=5e-6 l=100e-6
XRPCH2 PCH1 PCSH VSS rppd w=5e-6 l=100e-6
XMPCH PCD PCASR PCSH VDD sg13_lv_pmos w=12.8u l=1u ng=2 m=10 ad=2.18p as=3.3p pd=14u ps=20u
XSPC PCD PRECH PCASR VSS sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* PMOS mirror for the NMOS lines
XMND PBR IB VSS VSS sg13_lv_nmos w=3.2u l=2u ad=1.09p as=1.09p pd=7.08u ps=7.08u
XMPD PBR PBR VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sink replica
* A 1/11 copy of the sink with a short source resistor, which sets the sink near 24 uA. The low current
* gives the sink and its cascode the headroom for 70 dB at 1.08 V and 85 C. A level shift sits above it as for PFOLD.
XMPS NGS PBR VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNGS NGS NGS NSR VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNSR NSR NSR NSRS VSS sg13_lv_nmos w=1.4u l=2u ad=0.48p as=0.48p pd=3.48u ps=3.48u
XRNSR NSRS VSS VSS rppd w=0.5e-6 l=4e-6

* NMOS cascode gate
* a 1/15 copy of XMNK over 0.17 V of rppd, which stands for the sink's resistor and Vds
XMPN NCASR PBR VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNN NCASR NCASR NCS VSS sg13_lv_nmos w=6.4u l=2u ad=2.18p as=2.18p pd=13.48u ps=13.48u
XRNN NCS VSS VSS rppd w=0.5e-6 l=160e-6

* input cascode gate
* an array replica at the same density under a cascode replica
XMPI NICASR PBR VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMIR1 NICASR NICASR NIR VSS sg13_lv_nmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIR0 NIR NIR VSS VSS sg13_lv_nmos w=2.2u l=1u ad=0.75p as=0.75p pd=5.08u ps=5.08u

* PFOLD filter
* The resistor's gate follows PREF by the Vgs of XMNG at 2 uA, so it stays at 15 to 19 Mohm at every corner
* with little gate area of its own. The folding units' gate leakage then shifts PFOLD by a few mV,
* and 160 pF sets how fast PFOLD drifts once the bypass opens.
XRFP PFOLD NG PREF VSS sg13_lv_nmos w=0.15u l=100u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XCFP PFOLD VSS cap_cmim w=326e-6 l=326e-6

* other gate-line filters
* NSINK carries the sink's reference at 12 times its noise. Its resistor is gated like XRFP.
XRFS NSINK NGS NSR VSS sg13_lv_nmos w=0.15u l=100u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XCFS NSINK VSS cap_cmim w=58e-6 l=58e-6
* PCAS and NCAS
* PCAS moves FOLD, where the folding units' output resistance turns it into current. Its resistor is
* gated from NG like XRFP but kept short, because its own gate leakage drifts the line.
* NCAS reaches OUT only through the degenerated sink, so rppd with no leakage and a light filter will do.
* The small capacitor lets NCAS recover quickly from the steps that OUT couples through XMNK.
XRFC PCAS NG PCASR VSS sg13_lv_nmos w=0.15u l=20u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XCFC PCAS VSS cap_cmim w=115e-6 l=115e-6
XRFN NCASR NCAS VSS rppd w=0.5e-6 l=97e-6
XCFN NCAS VSS cap_cmim w=20e-6 l=20e-6
* NICAS sits near 0.8 V, so its resistor and bypass are PMOS, the resistor in its own well at NICASR
XRFI NICAS VSS NICASR NICASR sg13_lv_pmos w=0.15u l=150u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XCFI NICAS VSS cap_cmim w=58e-6 l=58e-6

* filter bypass
* PRECH shorts every filter during a long reset, so the lines settle within it
XBPP PREF PRECH PFOLD VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPS NSR PRECH NSINK VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPC PCASR PRECH PCAS VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPN NCASR PRECH NCAS VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPI NICASR PRECHB NICAS VDD sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends csabias
