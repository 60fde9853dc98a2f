comparator in-situ calibration by the 6-bit up/down counter
* ==============================================================================
* calibrate.sp    Counter calibration, then the trip point at the frozen code
* ==============================================================================
* One transient per sample, never reset, because a reset would restart the
* counter. Each step halts the run 0.3 ns after the clock falls, reads what
* the counter sampled on that edge, alters the sources and resumes.
*
* The trip point at code 32 is searched first with the counter held, then
* the counter runs at 250 MHz with both inputs at the common mode until it
* freezes, and the trip point at the frozen code is searched at the common
* mode, where the run ends. The trip points at the ends of the common-mode
* window come from calibrate_window.sp. A search checks both ends of a 4 mV
* bracket (32 mV at code 32), widens it fourfold on a wrong end, and halves
* it until it is at most 0.05 mV wide (0.031 mV from either bracket).
* Searches run on a clock that stays high 3 ns, because within about 0.2 mV
* of the trip point the latch does not resolve in the 2 ns phase of 250 MHz.
* A search step that still reads undecided prints no figure, and so does a
* search whose bracket would pass 0.2 V either side, so a trip point beyond
* 64 mV at code 32 or beyond 128 mV at the frozen code is not found.
*
* The counter follows the decision that it samples, as the hardware would, so
* an output that has not risen by the clock edge counts up. Such decisions
* are counted in undecided. They cannot fail the run, because the nominal
* schematic's first decision lies 0.17 mV from its trip point and is one of
* them. A walk in which no decision resolves, both outputs high, or a counter
* that has not frozen after 97 decisions, one more than the longest walk (32
* down, 63 up and the freeze), prints no figure.

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 2.98n 5n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* differential input level about the common mode
VCM cm 0 {vcm}
VLEVEL level 0 0
BIDP inp cm V = 0.5 * v(level)
BIDN cm inn V = 0.5 * v(level)

* the counter, held at 32 until enabled, on the clock pin
VEN en 0 0
XCOUNT clk en outp outn trim5 trim4 trim3 trim2 trim1 trim0 cfrozen cerror csampledp
+ csampledn updown6

XDUT vdd vss clk inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 comparator
COUTP outp 0 10f
COUTN outn 0 10f

.include $ROOT/benches/counter.sp

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let vcm = v(cm)
set vcm = "$&vcm"

* every tran opens a new plot, so the loop's vectors are made after it
set first = 3.2e-9
let halt = $first + 0.3e-9
save v(outp) v(outn) v(cfrozen) v(cerror) v(csampledp) v(csampledn) v(trim0) v(trim1) v(trim2)
+ v(trim3) v(trim4) v(trim5)
stop when time > $&halt
tran 20p 10u

let supply = $supply
let half = 0.5 * supply
let vcm = $vcm
let resolution = 5e-5
let limit = 0.2
let failed = 0

* clocks, as pulse width and period of the driver's input
let slowwidth = 2.98e-9
let slowperiod = 5e-9
let fastwidth = 1.98e-9
let fastperiod = 4e-9
let period = slowperiod

* next clock fall, where the counter samples
let next = $first
let read = 0.3e-9
let next = next + period

let decisions = 0
let undecided = 0
let code = 32
let trips = vector(3)

* phases: 0 code 32, 1 calibration, 2 frozen code
let phase = 0
while phase lt 3
  if failed gt 0
    break
  end

  if phase eq 1
    * calibration at 250 MHz, both inputs at the common mode
    let last = next - period
    let delay = last + 2e-9
    alter VLEVEL dc = 0
    alter VCM dc = $&vcm
    alter VEN dc = $&supply
    alter @VCLKIN[pulse] = [ $&supply 0 $&delay 20p 20p $&fastwidth $&fastperiod ]
    let period = fastperiod
    let next = delay + 20e-12 + fastwidth
    let frozen = 0
    while (frozen lt 0.5) and (decisions lt 97)
      delete all
      let halt = next + read
      stop when time > $&halt
      resume
      let next = next + period
      let decisions = decisions + 1
      let last = length(v(cfrozen)) - 1
      let frozen = v(cfrozen)[last] gt half
      let high = v(csampledp)[last] gt half
      let low = v(csampledn)[last] gt half
      let undecided = undecided + ((high + low) eq 0)
      let code = (v(trim0)[last] gt half) + 2 * (v(trim1)[last] gt half)
      + + 4 * (v(trim2)[last] gt half) + 8 * (v(trim3)[last] gt half)
      + + 16 * (v(trim4)[last] gt half) + 32 * (v(trim5)[last] gt half)
      echo "calibrate: decision $&decisions code $&code"
      if v(cerror)[last] gt half
        echo "calibrate: both outputs high at decision $&decisions"
        let failed = 1
        break
      end
    end
    if frozen lt 0.5
      echo "calibrate: the counter has not frozen after $&decisions decisions"
      let failed = 1
    end
    if undecided eq decisions
      echo "calibrate: no decision resolved during the walk"
      let failed = 1
    end

    * back to the search clock
    let last = next - period
    let delay = last + 2e-9
    alter @VCLKIN[pulse] = [ $&supply 0 $&delay 20p 20p $&slowwidth $&slowperiod ]
    let period = slowperiod
    let next = delay + 20e-12 + slowwidth
  else
    * trip-point search
    let centre = 0
    let width = 16e-3
    let cm = vcm
    if phase ge 2
      let width = 2e-3
    end
    alter VCM dc = $&cm
    let low = centre - width
    let high = centre + width
    let needlow = 1
    let needhigh = 1
    while (high - low) gt resolution
      if needlow gt 0
        let level = low
      else
        if needhigh gt 0
          let level = high
        else
          let level = (low + high) / 2
        end
      end
      alter VLEVEL dc = $&level
      delete all
      let halt = next + read
      stop when time > $&halt
      resume
      let next = next + period
      let last = length(v(csampledp)) - 1
      let above = v(csampledp)[last] gt half
      let below = v(csampledn)[last] gt half
      if (above + below) ne 1
        echo "calibrate: search $&phase undecided at $&level V"
        let failed = 1
        break
      end

      * a wrong end of the bracket widens it on that side
      if needlow gt 0
        if below
          let needlow = 0
        else
          let high = low
          let width = 4 * width
          let low = centre - width
        end
      else
        if needhigh gt 0
          if above
            let needhigh = 0
          else
            let low = high
            let width = 4 * width
            let high = centre + width
          end
        else
          if above
            let high = level
          else
            let low = level
          end
        end
      end
      if width gt limit
        echo "calibrate: search $&phase finds no trip point before its bracket passes $&limit V"
        let failed = 1
        break
      end
    end
    let trips[phase] = (low + high) / 2
    let trip = 1000 * trips[phase]
    if failed eq 0
      echo "calibrate: search $&phase trip $&trip mV"
    end
  end
  let phase = phase + 1
end

* figures
if failed eq 0
  let residual_mv = 1000 * abs(trips[2])
  let untrimmed_mv = 1000 * trips[0]
  let transient_ns = 1e9 * time[length(time) - 1]
  print residual_mv
  print code
  print untrimmed_mv
  print decisions
  print undecided
  print transient_ns
end
.endc
.end
