* ==============================================================================
* noise_comparator.spice    Behavioural comparator with a known input noise
* ==============================================================================
* The preamplifier drives gm / 2 times the input difference into DA, and the
* opposite into DB, each of which is loaded by rnoise to VSS. The difference
* of the currents that held DA and DB draw is then gm times the input, and
* the two resistors' thermal noise refers to the input as sqrt(8 k T /
* rnoise) / gm. In a transient run the transconductance is tgain times its
* value at the operating point, which plants a wrongly sized source for the
* static check.
*
* The input difference is tracked through a 1 ps time constant while the
* clock is low and held while it is high, and OUTP is high while the clock
* is high and the held difference is above trip mV, OUTN while it is not.
* The noise seen by a decision is therefore the bench's whole source. Where
* the held difference lies within dead mV of the trip point neither output
* rises, as an unresolved latch would leave them.

.param gm     = 1m
.param rnoise = 1k
.param tgain  = 1
.param trip   = 0
.param dead   = 0

.subckt comparator VDD VSS CLK INP INN OUTP OUTN TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0

* preamplifier
BA DA VSS I = 0.5 * gm * (v(INP) - v(INN)) * (time > 0 ? tgain : 1)
BB DB VSS I = -0.5 * gm * (v(INP) - v(INN)) * (time > 0 ? tgain : 1)
RA DA VSS {rnoise}
RB DB VSS {rnoise}

* track while the clock is low, hold while it is high
BTRACK VSS held I = (v(CLK) < 0.5 * v(VDD)) * (v(INP) - v(INN) - v(held)) / 1k
CHELD held VSS 1f
RHELD held VSS 1e12

* decision
BP OUTP VSS V = v(VDD) * (v(CLK) > 0.5 * v(VDD)) * (v(held) > 1e-3 * (trip + dead))
BN OUTN VSS V = v(VDD) * (v(CLK) > 0.5 * v(VDD)) * (v(held) <= 1e-3 * (trip - dead))
.ends
