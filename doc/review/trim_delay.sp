pmos pull-up through a binary-weighted trim array
* ==============================================================================
* trim_delay.sp    Inverter rising delay against trim code
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* unit and binary groups
.subckt unit top gate vdd
XP top gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42
.ends

.subckt group2 top gate vdd
X1 top gate vdd unit
X2 top gate vdd unit
.ends

.subckt group4 top gate vdd
X1 top gate vdd group2
X2 top gate vdd group2
.ends

.subckt group8 top gate vdd
X1 top gate vdd group4
X2 top gate vdd group4
.ends

.subckt group16 top gate vdd
X1 top gate vdd group8
X2 top gate vdd group8
.ends

.subckt group32 top gate vdd
X1 top gate vdd group16
X2 top gate vdd group16
.ends

* supply and trim bits
VDD vdd 0 1.2
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0
VB5 b5 0 0

* array and base group
* The bits drive the PMOS gates directly, so a bit at 1 turns its group off.
* Sizes are a stand-in for the sizing's own unit, base group and inverter.
XA0 top b0 vdd unit
XA1 top b1 vdd group2
XA2 top b2 vdd group4
XA3 top b3 vdd group8
XA4 top b4 vdd group16
XA5 top b5 vdd group32
XBASE top 0 vdd group4

* inverter and load
VIN in 0 pulse(1.2 0 50p 20p 20p 2n 4n)
XPI out in top vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.36
XNI out in 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84
CL out 0 5f

.control
set num_threads=1
let delay = vector(64)
let code = 0

* sweep every code
while code < 64
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit5 = floor(code / 32)
  alter vb0 dc = $&bit0 * 1.2
  alter vb1 dc = $&bit1 * 1.2
  alter vb2 dc = $&bit2 * 1.2
  alter vb3 dc = $&bit3 * 1.2
  alter vb4 dc = $&bit4 * 1.2
  alter vb5 dc = $&bit5 * 1.2

  tran 0.1p 200p 0 0.1p
  meas tran rise_delay trig v(in) val=0.6 fall=1 targ v(out) val=0.6 rise=1
  let delay[code] = rise_delay * 1e12
  let value = delay[code]
  echo "delay_ps_$&code = $&value"
  let code = code + 1
end

* sense and steps
let fastest_code = 0
let slowest_code = 0
let largest_step_ps = 0
let largest_step_code = 0
let code = 1
while code < 64
  let step = abs(delay[code] - delay[code - 1])
  if step > largest_step_ps
    let largest_step_ps = step
    let largest_step_code = code
  end
  if delay[code] < delay[fastest_code]
    let fastest_code = code
  end
  if delay[code] > delay[slowest_code]
    let slowest_code = code
  end
  let code = code + 1
end

let mid_step_ps = delay[33] - delay[32]
let step_ratio = largest_step_ps / mid_step_ps
echo "fastest_code = $&fastest_code"
echo "slowest_code = $&slowest_code"
echo "largest_step_ps = $&largest_step_ps"
echo "largest_step_code = $&largest_step_code"
echo "mid_step_ps = $&mid_step_ps"
echo "step_ratio = $&step_ratio"
.endc

.end
