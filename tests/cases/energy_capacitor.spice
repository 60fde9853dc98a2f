* ==============================================================================
* energy_capacitor.spice    Comparator stand-in whose only load is 100 fF
* ==============================================================================
* CCLK (100 fF from CLK to VSS) is the only element that draws charge, so at
* 1.2 V the CLK pin takes C VDD^2 = 144 fJ per decision and VDD takes none.
* The outputs are behavioural sources to VSS that follow the sign of
* INP - INN while CLK is high.

.subckt comparator VDD VSS CLK INP INN OUTP OUTN TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0
CCLK CLK VSS 100f
BP OUTP VSS V = v(VDD) * (v(CLK) > 0.6) * (v(INP) - v(INN) > 0)
BN OUTN VSS V = v(VDD) * (v(CLK) > 0.6) * (v(INP) - v(INN) <= 0)
.ends
