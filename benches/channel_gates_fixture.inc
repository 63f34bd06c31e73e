* Whole-channel test fixture, controller at transistor level

.include $ROOT/circuits/channel_gates.spice
.include $ROOT/build/power/channel_ctrl_gates.spice
.option klu xtrtol=7
* Gear integration: the trapezoidal rule rings on the supply current of the
* switching gates and then stops with a timestep too small.
.option method=gear
.param vlogic={vddd}
.func bit(x, n) {floor(x/pow(2, n)) - 2*floor(x/pow(2, n+1))}

.include $ROOT/benches/trim.inc

* supplies from a ramp
.param t_ramp=0.2u t_rstn=0.3u
VDD VDD 0 PWL(0 0 {t_ramp} {vdd})
VDDD VDDD 0 PWL(0 0 {t_ramp} {vlogic})

* bench references: current sources with 1 Gohm in parallel
IIBIAS VDD IBIAS 10u
RIBIAS VDD IBIAS 1G
IIRUN VDD IRUN 5u
RIRUN VDD IRUN 1G

* tester DAC for the injection level, 1 kohm
RVINJ VINJS VINJ 1k

* strip: 10 pF with 10 ohm and 100 pA of leakage; hit currents enter at STRIP
RSTRIP IN STRIP 10
CSTRIP STRIP 0 10p
ILEAK STRIP 0 100p

* clock and reset through 100 ohm; 1 ns clock edges keep the timestep count down
VCLK CLKS 0 PULSE(0 {vlogic} 0 1n 1n 4n 10n)
RCLK CLKS CLK 100
VRSTN RSTNS 0 PWL(0 0 {t_rstn} 0 {t_rstn+0.1n} {vlogic})
RRSTN RSTNS RST_N 100

* remaining logic inputs, driven by the deck's sources
RTRIG TRIGS TRIG 100
RPOL POLS POL 100
RTEST TESTS TEST 100
RTR4 TR4S TRIM4 100
RTR3 TR3S TRIM3 100
RTR2 TR2S TRIM2 100
RTR1 TR1S TRIM1 100
RTR0 TR0S TRIM0 100

* input pin capacitance
* Without it each 100 ohm source sees only a buffer's gate, a node of 0.2 ps
* that stops the integration near a clock edge once the controller runs.
CPCLK CLK 0 0.5p
CPRSN RST_N 0 0.5p
CPTRG TRIG 0 0.5p
CPPOL POL 0 0.5p
CPTST TEST 0 0.5p
CPTR4 TRIM4 0 0.5p
CPTR3 TRIM3 0 0.5p
CPTR2 TRIM2 0 0.5p
CPTR1 TRIM1 0 0.5p
CPTR0 TRIM0 0 0.5p

XCH IN VINJ IBIAS IRUN CLK TRIG POL TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST_N
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID BUSY OVF UNF PILE LOST VDD VDDD 0 channel_gates

* pad loads
CLC7 CODE7 0 20f
CLC6 CODE6 0 20f
CLC5 CODE5 0 20f
CLC4 CODE4 0 20f
CLC3 CODE3 0 20f
CLC2 CODE2 0 20f
CLC1 CODE1 0 20f
CLC0 CODE0 0 20f
CLVAL VALID 0 20f
CLBSY BUSY 0 20f
CLOVF OVF 0 20f
CLUNF UNF 0 20f
CLPIL PILE 0 20f
CLLST LOST 0 20f

* code as one number, for the measurements only
BCODE CODEV 0 V = 128*(v(CODE7) > 0.5*v(VDDD)) + 64*(v(CODE6) > 0.5*v(VDDD)) + 32*(v(CODE5) > 0.5*v(VDDD))
+ + 16*(v(CODE4) > 0.5*v(VDDD)) + 8*(v(CODE3) > 0.5*v(VDDD)) + 4*(v(CODE2) > 0.5*v(VDDD))
+ + 2*(v(CODE1) > 0.5*v(VDDD)) + (v(CODE0) > 0.5*v(VDDD))
RCODE CODEV 0 1G
