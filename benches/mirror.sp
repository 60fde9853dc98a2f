current mirror ratio error at the design current
* ==============================================================================
* mirror.sp    Output current of each mirror against its ratio
* ==============================================================================
* Each output drain is held at its own input drain voltage by a unity
* follower, so the ratio is read without any drain-voltage error.

VDD vdd 0 {vdd}

* nmos 1:1 at 20 uA
IREF1 vdd din1 20u
X1 din1 dout1 0 0 mirror_nmos_1to1
EHOLD1 hold1 0 din1 0 1
VOUT1 hold1 dout1 0

* nmos 1:4 at 10 uA
IREF2 vdd din2 10u
X2 din2 dout2 0 0 mirror_nmos_1to4
EHOLD2 hold2 0 din2 0 1
VOUT2 hold2 dout2 0

* pmos 1:1 at 10 uA
IREF3 din3 0 10u
X3 din3 dout3 vdd vdd mirror_pmos_1to1
EHOLD3 hold3 0 din3 0 1
VOUT3 dout3 hold3 0

.control
set num_threads=1
op
let ratio_error_pct = 100 * abs(i(VOUT1) / (1 * 20e-6) - 1)
print ratio_error_pct
let ratio_error_pct = 100 * abs(i(VOUT2) / (4 * 10e-6) - 1)
print ratio_error_pct
let ratio_error_pct = 100 * abs(i(VOUT3) / (1 * 10e-6) - 1)
print ratio_error_pct
.endc
.end
