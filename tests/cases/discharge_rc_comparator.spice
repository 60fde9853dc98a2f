* ==============================================================================
* discharge_rc_comparator.spice    Preamplifier nodes that fall through known RCs
* ==============================================================================
* DA and DB are held at VDD while CLK is below half the supply. The moment CLK
* crosses it, each node is discharged from VDD towards VSS through its own
* resistor into CNODE, so it crosses half the supply after
*
*   node   resistor   tau                  tau * ln 2
*   da     ra = 20k   20 kOhm * 20 fF      277.26 ps
*   db     rb = 10k   10 kOhm * 20 fF      138.63 ps
*
* and the deck must report the slower of the two. With stuck_a = 1 or
* stuck_b = 1 that node stays at VDD. The outputs take no part and are tied
* to VSS.

.param ra      = 20k
.param rb      = 10k
.param cnode   = 20f
.param stuck_a = 0
.param stuck_b = 0

.subckt comparator VDD VSS CLK INP INN OUTP OUTN TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0

* precharge while CLK is low
BA pulla VSS V = v(VDD) * ((v(CLK) <= 0.5 * v(VDD)) + stuck_a > 0.5)
BB pullb VSS V = v(VDD) * ((v(CLK) <= 0.5 * v(VDD)) + stuck_b > 0.5)

* inner nodes
RA pulla da {ra}
RB pullb db {rb}
CA da VSS {cnode}
CB db VSS {cnode}

* outputs idle
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends
