comparator decisions at low supply after calibration at 50 MHz
* ==============================================================================
* lowvdd.sp    Calibration and 10 mV decisions at the run's supply
* ==============================================================================
* The counter of counter.sp calibrates the comparator at 50 MHz with both
* inputs at the common mode until it freezes, in one transient that halts
* 0.3 ns after each clock fall. The next 16 decisions are made at +10 and
* -10 mV of input in turn, set during each reset phase, and each is read where
* the counter samples it. A decision is wrong when the other output is high,
* when neither is (it has not resolved by the end of its 10 ns evaluate
* phase) or when both are. No figure is printed when the counter has not
* frozen after 97 decisions, when both outputs are high during the walk, or
* when no decision of the walk resolves. The common mode vcm is the built
* design's, and cm_shift moves it to an end of its window.

.param cm_shift = 0

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 9.98n 20n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* differential input level about the common mode
VCM cm 0 {vcm + cm_shift}
VLEVEL level 0 0
BIDP inp cm V = 0.5 * v(level)
BIDN cm inn V = 0.5 * v(level)

* the counter, running from the start
VEN en 0 {vdd}
XCOUNT clk en outp outn trim5 trim4 trim3 trim2 trim1 trim0 cfrozen cerror csampledp
+ csampledn updown6
.include $ROOT/benches/counter.sp

XDUT vdd vss clk inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 comparator
COUTP outp 0 10f
COUTN outn 0 10f

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* every tran opens a new plot, so the loop's vectors are made after it
set first = 10.2e-9
let halt = $first + 0.3e-9
save v(outp) v(outn) v(cfrozen) v(cerror) v(csampledp) v(csampledn) v(trim0) v(trim1) v(trim2)
+ v(trim3) v(trim4) v(trim5)
stop when time > $&halt
* 50 ps steps gave the same walks and figures as 20 ps at all 30 points
tran 50p 10u

let half = 0.5 * $supply
let period = 20e-9
let read = 0.3e-9
let next = $first + period
let failed = 0

* calibration, one decision a halt
let decisions = 0
let undecided = 0
let frozen = 0
while (frozen lt 0.5) and (decisions lt 97)
  if decisions gt 0
    delete all
    let halt = next + read
    stop when time > $&halt
    resume
    let next = next + period
  end
  let decisions = decisions + 1
  let last = length(v(cfrozen)) - 1
  let frozen = v(cfrozen)[last] gt half
  let high = v(csampledp)[last] gt half
  let low = v(csampledn)[last] gt half
  let undecided = undecided + ((high + low) eq 0)
  let code = (v(trim0)[last] gt half) + 2 * (v(trim1)[last] gt half)
  + + 4 * (v(trim2)[last] gt half) + 8 * (v(trim3)[last] gt half)
  + + 16 * (v(trim4)[last] gt half) + 32 * (v(trim5)[last] gt half)
  echo "lowvdd: decision $&decisions code $&code"
  if v(cerror)[last] gt half
    echo "lowvdd: both outputs high at decision $&decisions"
    let failed = 1
    break
  end
end
if frozen lt 0.5
  echo "lowvdd: the counter has not frozen after $&decisions decisions"
  let failed = 1
end
if undecided eq decisions
  echo "lowvdd: no decision resolved during the walk"
  let failed = 1
end

* 16 decisions at +10 and -10 mV in turn
let wrong = 0
let step = 0
while (step lt 16) and (failed eq 0)
  let level = 0.01 * (1 - 2 * (step - 2 * floor(step / 2)))
  alter VLEVEL dc = $&level
  delete all
  let halt = next + read
  stop when time > $&halt
  resume
  let next = next + period
  let last = length(v(csampledp)) - 1
  let high = v(csampledp)[last] gt half
  let low = v(csampledn)[last] gt half
  let right = ((level gt 0) * high * (1 - low)) + ((level lt 0) * low * (1 - high))
  if right lt 0.5
    let wrong = wrong + 1
    echo "lowvdd: decision at $&level V is wrong or late"
  end
  let step = step + 1
end

* figures
if failed eq 0
  let wrong_decisions = wrong
  let transient_ns = 1e9 * time[length(time) - 1]
  print wrong_decisions
  print code
  print decisions
  print undecided
  print transient_ns
end
.endc
.end
