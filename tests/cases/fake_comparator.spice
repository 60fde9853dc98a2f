* ==============================================================================
* fake_comparator.spice    Behavioural comparator with a known trip point
* ==============================================================================
* Decides from the clock's rise through half the supply until a copy of the
* clock lagging by 50 ps has fallen through it, as a latch holds through its
* reset delay, with OUTP high when INP - INN is above the trip point. The trip
* point is early * (32 - code) mV for the codes below 32 and late * (32 - code)
* mV from code 32 up, so every figure of the benches can be worked out by
* hand. Every code from 32 up trips carry mV higher, which plants a fault at
* the MSB carry, and every code trips offset mV higher, as a systematic offset
* would. With stuck = 1 neither output ever rises, and with both = 1 both rise
* at every decision. The code is read through an RC of time constant tcode
* (1 ps unless set), so after a code step it settles as 1 - exp(-t / tcode).
*
* Each output is charged from an ideal step through a behavioural resistor
* into cint and the testbench's 10 fF and is reset through 1 kOhm, so its
* delay from the clock crossing half the supply is r (cint + 10 fF) ln 2,
* with r = routp for OUTP and routn for OUTN, each times
* 1 + tilt (code - 32) / 32 and times 1 + slow * 1 mV over the input's
* distance from the trip point, taken as 0.1 mV when nearer. CCLK loads the
* CLK pin, which then takes cclk VDD^2 per decision, and a behavioural load
* from VDD to VSS draws v(VDD) / rleak times 1 + etilt (code - 32) / 32. The
* outputs draw nothing from VDD. Each input pin holds cpin and is kicked
* through ckickp or ckickn by a copy of the clock, which takes none of the
* clock's charge, and OUTP and OUTN are kicked through cglitchp and cglitchn
* by the same copy, as a latch node that rises with its partner before the
* latch resolves. The
* defaults leave the outputs practically ideal and the inputs unloaded.

.param early  = 0.5
.param late   = 0.2
.param carry  = 0
.param offset = 0
.param stuck  = 0
.param both   = 0
.param routp  = 1
.param routn  = 1
.param tilt   = 0
.param cint   = 1f
.param cclk   = 1f
.param rleak  = 1e12
.param etilt  = 0
.param slow   = 0
.param ckickp = 0
.param ckickn = 0
.param cpin   = 0
.param cglitchp = 0
.param cglitchn = 0
.param tcode  = 1p

.subckt comparator VDD VSS CLK INP INN OUTP OUTN TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0
BCODE rawcode 0 V = (v(TRIM_0) > 0.6) + 2 * (v(TRIM_1) > 0.6) + 4 * (v(TRIM_2) > 0.6)
+ + 8 * (v(TRIM_3) > 0.6) + 16 * (v(TRIM_4) > 0.6) + 32 * (v(TRIM_5) > 0.6)
BTRIP trip 0 V = 1e-3 * ((32 - v(code)) * (v(code) < 31.5 ? early : late)
+ + (v(code) > 31.5 ? carry : 0) + offset)
BP drivep 0 V = (1 - stuck) * v(VDD) * (v(gate) > 0.5)
+ * ((v(INP) - v(INN) > v(trip)) + both > 0.5)
BN driven 0 V = (1 - stuck) * v(VDD) * (v(gate) > 0.5)
+ * ((v(INP) - v(INN) <= v(trip)) + both > 0.5)
RTCODE rawcode code 1k
CTCODE code 0 {tcode / 1k}
BCOPY copy 0 V = v(CLK)
RLAG copy lag 50k
CLAG lag 0 1f
BGATE gate 0 V = max(v(CLK) > 0.5 * v(VDD), v(lag) > 0.5 * v(VDD))
RTRIP trip 0 1meg

* outputs behind code-dependent resistors
BRP drivep OUTP I = (v(drivep) - v(OUTP)) / (v(drivep) < 0.5 * v(VDD) ? 1k
+ : routp * (1 + tilt * (v(code) - 32) / 32)
+ * (1 + slow * 1e-3 / max(abs(v(INP) - v(INN) - v(trip)), 1e-4)))
BRN driven OUTN I = (v(driven) - v(OUTN)) / (v(driven) < 0.5 * v(VDD) ? 1k
+ : routn * (1 + tilt * (v(code) - 32) / 32)
+ * (1 + slow * 1e-3 / max(abs(v(INP) - v(INN) - v(trip)), 1e-4)))
CP OUTP VSS {cint}
CN OUTN VSS {cint}
CGP OUTP copy {cglitchp}
CGN OUTN copy {cglitchn}

* clock pin and supply loads
CCLK CLK VSS {cclk}

* input pins, kicked through ckickp and ckickn by the clock's copy
CKP INP copy {ckickp}
CKN INN copy {ckickn}
CPP INP VSS {cpin}
CPN INN VSS {cpin}
BLEAK VDD VSS I = v(VDD) / rleak * (1 + etilt * (v(code) - 32) / 32)
.ends
