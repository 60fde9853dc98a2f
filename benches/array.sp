switched array on-conductance at every code
* ==============================================================================
* array.sp    On-conductance of each switched array against code
* ==============================================================================
* COM sits 10 mV from TOP, so every unit that is on stays deep in triode and
* the conductance is the small-signal weight of the code. A bit at 1 turns an
* NMOS unit on and a PMOS unit off. benches/array_steps.py turns the printed
* conductances into dnl_lsb.

VDD vdd 0 {vdd}

* pmos 6-bit, TOP on the supply, base group on
VP5 p5 0 0
VP4 p4 0 0
VP3 p3 0 0
VP2 p2 0 0
VP1 p1 0 0
VP0 p0 0 0
VPON pon 0 0
VPCOM pcom 0 {vdd - 0.01}
X1 pcom vdd p5 p4 p3 p2 p1 p0 pon vdd switcharray_pmos_6bit

* nmos 3-bit, TOP on ground, base group on
VN2 n2 0 0
VN1 n1 0 0
VN0 n0 0 0
VNON non 0 {vdd}
VNCOM ncom 0 0.01
X2 ncom 0 n2 n1 n0 non 0 switcharray_nmos_3bit

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* every op opens a new plot, so the loop counts in shell variables
* pmos codes
set index = 0
repeat 64
  let value = $index
  let level = $supply * (value - 2 * floor(value / 2))
  alter VP0 dc = $&level
  let level = $supply * (floor(value / 2) - 2 * floor(value / 4))
  alter VP1 dc = $&level
  let level = $supply * (floor(value / 4) - 2 * floor(value / 8))
  alter VP2 dc = $&level
  let level = $supply * (floor(value / 8) - 2 * floor(value / 16))
  alter VP3 dc = $&level
  let level = $supply * (floor(value / 16) - 2 * floor(value / 32))
  alter VP4 dc = $&level
  let level = $supply * floor(value / 32)
  alter VP5 dc = $&level
  op
  let siemens = abs(i(VPCOM)) / 0.01
  echo "array switcharray_pmos_6bit code $index siemens $&siemens"
  let value = $index + 1
  set index = "$&value"
end

* nmos codes
set index = 0
repeat 8
  let value = $index
  let level = $supply * (value - 2 * floor(value / 2))
  alter VN0 dc = $&level
  let level = $supply * (floor(value / 2) - 2 * floor(value / 4))
  alter VN1 dc = $&level
  let level = $supply * floor(value / 4)
  alter VN2 dc = $&level
  op
  let siemens = abs(i(VNCOM)) / 0.01
  echo "array switcharray_nmos_3bit code $index siemens $&siemens"
  let value = $index + 1
  set index = "$&value"
end
.endc
.end
