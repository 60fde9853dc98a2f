* ==============================================================================
* energy_capacitor_split.spice    Split stand-in with 100 fF and 1 Mohm
* ==============================================================================
* CCLK (100 fF from CLK to VSS) gives the CLK pin C VDD^2 = 144 fJ per
* decision at 1.2 V. RPRE (1 Mohm from VPRE to VSS) draws VDD / R for the
* 8 ns counted over two decisions, so the precharge group takes
* VDD^2 / R x 4 ns = 5.76 fJ per decision. Every other supply pin is left open.

.subckt comparator VDD VSS CLK INP INN OUTP OUTN TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0
+ VPRE VREL VLAT VBUF VCLK
CCLK CLK VSS 100f
RPRE VPRE VSS 1meg
BP OUTP VSS V = v(VDD) * (v(CLK) > 0.6) * (v(INP) - v(INN) > 0)
BN OUTN VSS V = v(VDD) * (v(CLK) > 0.6) * (v(INP) - v(INN) <= 0)
.ends
