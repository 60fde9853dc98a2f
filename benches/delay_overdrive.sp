comparator clock-to-output delay at 1, 10 and 50 mV beyond the trip point
* ==============================================================================
* delay_overdrive.sp    Clock edge to output at 1, 10 and 50 mV overdrive
* ==============================================================================
* The long bench beside delay.sp, for the datasheet's delay against
* overdrive. At each of the codes 0, 32 and 63 the trip point is found as in
* delay.sp, to one step of 0.049 mV, and the input is then set 1, 10 and 50 mV
* above it, one transient from the reset state each. The delay runs from CLK
* crossing half the supply to OUTP crossing half the supply, with 10 fF on
* each output, the clock held high for up to 6 ns.
*
* delay_1mv_ns, delay_10mv_ns and delay_50mv_ns are each the worst over the
* three codes. No figure is printed when an end of the window does not decide
* its own way, when a bisection step is undecided, when OUTP does not rise
* within 6 ns, when OUTN reaches half the supply at any time, or when OUTP
* crosses half the supply more than once.

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 10n 20n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* differential input about the common mode
VCM cm 0 {vcm}
VLEVEL level 0 0
BIDP inp cm V = 0.5 * v(level)
BIDN cm inn V = 0.5 * v(level)

* trim code, one bit a source
VCODE code 0 32
BT0 trim0 0 V = {vdd} * (v(code) - 2 * floor(v(code) / 2))
BT1 trim1 0 V = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
BT2 trim2 0 V = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
BT3 trim3 0 V = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
BT4 trim4 0 V = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
BT5 trim5 0 V = {vdd} * floor(v(code) / 32)

XDUT vdd vss clk inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 comparator
COUTP outp 0 10f
COUTN outn 0 10f

.control
set num_threads=1
set failed = 0
set bottom = -0.2
set top = 0.2001
set halvings = 13
op
let supply = v(vdd)
set supply = "$&supply"
let level = 0.8 * supply
set decided = "$&level"
let level = 0.5 * supply
set half = "$&level"
set worst1 = 0
set worst10 = 0
set worst50 = 0

foreach code 0 32 63
  alter VCODE dc = $code

  * both ends of the window must decide, each its own way
  set searched = 1
  set low = $bottom
  set high = $top
  foreach end $low $high
    alter VLEVEL dc = $end
    delete all
    stop when v(outp) > $decided
    stop when v(outn) > $decided
    tran 10p 6.25n
    let last = length(v(outp)) - 1
    let swing = v(outp)[last] - v(outn)[last]
    let wrong = ((swing * $end) lt 0) + (abs(swing) lt (0.5 * $supply))
    if wrong gt 0
      echo "delay: code $code does not decide at $end V"
      set searched = 0
    end
  end

  * bisection
  repeat $halvings
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter VLEVEL dc = $middle
    delete all
    stop when v(outp) > $decided
    stop when v(outn) > $decided
    tran 10p 6.25n
    let last = length(v(outp)) - 1
    let swing = v(outp)[last] - v(outn)[last]
    if abs(swing) lt (0.5 * $supply)
      echo "delay: code $code undecided at $middle V"
      set searched = 0
    end
    if swing gt 0
      set high = $middle
    else
      set low = $middle
    end
  end
  let trip = ($low + $high) / 2
  set trip = "$&trip"
  if $searched = 0
    set failed = 1
  else
    let trip = 1000 * $trip
    echo "delay: code $code trip $&trip mV"

    * one transient a drive beyond the trip point, in mV
    foreach drive 1 10 50
      let input = $trip + $drive * 1e-3
      alter VLEVEL dc = $&input
      delete all
      stop when v(outp) > $decided
      stop when v(outn) > $decided
      tran 10p 6.25n
      let last = length(time) - 1
      let rises = v(outp)
      let stays = v(outn)

      * the clock and the output each cross half the supply once, rising
      let edge = length(time) - floor(mean(v(clk) gt $half) * length(time) + 0.5)
      let cross = length(time) - floor(mean(rises gt $half) * length(time) + 0.5)
      let valid = (edge gt 0) and (cross gt 0) and (cross le last) and (vecmax(stays) lt $half)
      if valid
        let valid = (v(clk)[edge - 1] le $half) and (vecmin(v(clk)[edge, last]) gt $half)
        let valid = valid and (rises[cross - 1] le $half)
        let valid = valid and (vecmin(rises[cross, last]) gt $half)
      end
      if valid
        let step = time[edge] - time[edge - 1]
        let t_edge = time[edge - 1] + step * ($half - v(clk)[edge - 1]) / (v(clk)[edge] - v(clk)[edge - 1])
        let step = time[cross] - time[cross - 1]
        let t_cross = time[cross - 1] + step * ($half - rises[cross - 1]) / (rises[cross] - rises[cross - 1])
        let delay = 1e9 * (t_cross - t_edge)
        set delay = "$&delay"
        echo "delay: code $code at $drive mV $delay ns"
        if $drive = 1
          let worse = $delay gt $worst1
          if worse
            set worst1 = $delay
          end
        end
        if $drive = 10
          let worse = $delay gt $worst10
          if worse
            set worst10 = $delay
          end
        end
        if $drive = 50
          let worse = $delay gt $worst50
          if worse
            set worst50 = $delay
          end
        end
      else
        echo "delay: code $code at $drive mV does not decide its own way within 6 ns"
        set failed = 1
      end
    end
  end
end

* figures
if $failed = 0
  let delay_1mv_ns = $worst1
  let delay_10mv_ns = $worst10
  let delay_50mv_ns = $worst50
  print delay_1mv_ns
  print delay_10mv_ns
  print delay_50mv_ns
end
.endc
.end
