* ==============================================================================
* fake_comparator.spice    Behavioural comparator with a known trip point
* ==============================================================================
* Decides while CLK is high, OUTP high when INP - INN is above the trip
* point. The trip point is early * (32 - code) mV for the codes below 32 and
* late * (32 - code) mV from code 32 up, so every figure of the trim bench
* can be worked out by hand. Every code from 32 up trips carry mV higher,
* which plants a fault at the MSB carry, and every code trips offset mV
* higher, as a systematic offset would. With stuck = 1 neither output ever
* rises.

.param early  = 0.5
.param late   = 0.2
.param carry  = 0
.param offset = 0
.param stuck  = 0

.subckt comparator VDD VSS CLK INP INN OUTP OUTN TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0
BCODE code 0 V = (v(TRIM_0) > 0.6) + 2 * (v(TRIM_1) > 0.6) + 4 * (v(TRIM_2) > 0.6)
+ + 8 * (v(TRIM_3) > 0.6) + 16 * (v(TRIM_4) > 0.6) + 32 * (v(TRIM_5) > 0.6)
BTRIP trip 0 V = 1e-3 * ((32 - v(code)) * (v(code) < 31.5 ? early : late)
+ + (v(code) > 31.5 ? carry : 0) + offset)
BP OUTP 0 V = (1 - stuck) * v(VDD) * (v(CLK) > 0.6) * (v(INP) - v(INN) > v(trip))
BN OUTN 0 V = (1 - stuck) * v(VDD) * (v(CLK) > 0.6) * (v(INP) - v(INN) <= v(trip))
RCODE code 0 1meg
RTRIP trip 0 1meg
.ends
