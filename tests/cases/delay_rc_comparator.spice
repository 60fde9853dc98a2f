* ==============================================================================
* delay_rc_comparator.spice    Comparator that decides instantly behind an RC
* ==============================================================================
* The decision is taken the moment CLK crosses half the supply, with OUTP
* high when INP - INN is above trip (V). Each output is then charged from a
* step of VDD through ROUT into CINT and the testbench's own 10 fF load, so
*
*   tau   = rout * (cint + 10 fF) = 20 kOhm * 20 fF = 400 ps
*   delay = tau * ln 2            = 277.26 ps
*
* from the clock crossing to the output crossing half the supply. Half of the
* load sits in the testbench, so a deck that drops or doubles its own load
* reads a delay 2 or 1.5 times off. With sense = -1 OUTP is high below trip,
* and with stuck = 1 neither output ever rises.

.param trip  = 0
.param rout  = 20k
.param cint  = 10f
.param sense = 1
.param stuck = 0

.subckt comparator VDD VSS CLK INP INN OUTP OUTN TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0

* ideal decision
BP drivep VSS V = (1 - stuck) * v(VDD) * (v(CLK) > 0.5 * v(VDD))
+ * (sense * (v(INP) - v(INN) - trip) > 0)
BN driven VSS V = (1 - stuck) * v(VDD) * (v(CLK) > 0.5 * v(VDD))
+ * (sense * (v(INP) - v(INN) - trip) <= 0)

* output RC
RP drivep OUTP {rout}
RN driven OUTN {rout}
CP OUTP VSS {cint}
CN OUTN VSS {cint}
.ends
