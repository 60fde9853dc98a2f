comparator energy per decision at codes 0, 31, 32 and 63
* ==============================================================================
* energy.sp    Supply and CLK pin charge over alternating decisions at 250 MHz
* ==============================================================================
* At each of the codes 0, 31, 32 and 63 the trip point is first found to
* 1.6 mV, by 8 halvings of a 0.4 V window of the differential input, each one
* transient from the reset state through a clock edge. That is coarser than
* the other benches' searches, because the input is then taken 10 mV beyond
* it, which this resolution places within 0.8 mV. The clock then runs at
* 250 MHz for four cycles with the input 10 mV above and below that trip
* point in turn, so that the decisions alternate, and the last two cycles are
* counted. The energy per decision is the supply times the charge drawn from
* VDD over those two cycles and the charge into the CLK pin over their rising
* edges and high phases, halved. The pin's charge is read through a 0 V source
* between the clock driver and the pin. The driver has a supply of its own,
* which is not counted, and the pin's charge is not counted while the clock
* is low, because the driver takes it back then. Charges are summed over the
* time points of the transient by the trapezoid rule.
*
* energy_fj is the worst code's figure and clock_fj that code's share from the
* CLK pin. No figure is printed when an end of the window does not decide its
* own way, when a bisection step is undecided, or when a counted cycle does
* not decide the way its input lies. Sources are changed with alter, which
* keeps the sample's mismatch.

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 10n 20n)
XCN clkdrv clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clkdrv clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
VCLKPIN clkdrv clk 0

* differential input level + swing * sign about the common mode, the sign
* changing in the middle of each reset phase of 250 MHz (3.2 ns, then every
* 4 ns), so the first and third cycles lie above the trip point
VCM cm 0 {vcm}
VLEVEL level 0 0
VSWING swing 0 0
VSIGN sign 0 pulse(1 -1 3.2n 20p 20p 3.98n 8n)
BIDP inp cm V = 0.5 * (v(level) + v(swing) * v(sign))
BIDN cm inn V = 0.5 * (v(level) + v(swing) * v(sign))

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
set halvings = 8
set drive = 0.01
set period = 4e-9
op
let supply = v(vdd)
set supply = "$&supply"
let level = 0.8 * supply
set decided = "$&level"
let level = 0.5 * supply
set half = "$&level"
set worst = 0
set worst_clock = 0

foreach code 0 31 32 63
  alter VCODE dc = $code
  alter VSWING dc = 0
  alter @VCLKIN[pulse] = [ $supply 0 0.2n 20p 20p 10n 20n ]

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
      echo "energy: code $code does not decide at $end V"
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
      echo "energy: code $code undecided at $middle V"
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
    * four cycles at 250 MHz, the third above the trip point, the fourth below
    alter VLEVEL dc = $trip
    alter VSWING dc = $drive
    alter @VCLKIN[pulse] = [ $supply 0 0.2n 20p 20p 1.98n $period ]
    delete all
    tran 10p 16.2n
    let n = length(time)
    let before = time[0, n - 2]
    let after = time[1, n - 1]
    let width = after - before
    let middle = (before + after) / 2

    * charge from VDD over the last two cycles, 8.2 to 16.2 ns
    let counted = (middle gt 8.2e-9) * (middle lt 16.2e-9)
    let flow = 0 - i(VDD)
    let pieces = counted * width * (flow[0, n - 2] + flow[1, n - 1]) / 2
    let supply_charge = mean(pieces) * length(pieces)

    * charge into the CLK pin over the two rising edges and high phases
    let counted = (middle gt 8.2e-9) * (middle lt 10.2e-9) + (middle gt 12.2e-9) * (middle lt 14.2e-9)
    let flow = i(VCLKPIN)
    let pieces = counted * width * (flow[0, n - 2] + flow[1, n - 1]) / 2
    let pin_charge = mean(pieces) * length(pieces)

    * each counted cycle's output, read 100 ps before the clock falls
    let first = n - floor(mean(time gt 10.1e-9) * n + 0.5)
    let second = n - floor(mean(time gt 14.1e-9) * n + 0.5)
    let right = (v(outp)[first] gt $half) * (v(outn)[first] lt $half)
    let right = right + (v(outn)[second] gt $half) * (v(outp)[second] lt $half)

    let energy = 1e15 * $supply * (supply_charge + pin_charge) / 2
    let clock = 1e15 * $supply * pin_charge / 2
    set energy = "$&energy"
    set clock = "$&clock"
    let trip = 1000 * $trip
    if right = 2
      echo "energy: code $code trip $&trip mV energy $energy fJ clock $clock fJ"
      let worse = $energy gt $worst
      if worse
        set worst = $energy
        set worst_clock = $clock
      end
    else
      echo "energy: code $code trip $&trip mV does not alternate its decisions"
      set failed = 1
    end
  end
end

* figures
if $failed = 0
  let energy_fj = $worst
  let clock_fj = $worst_clock
  print energy_fj
  print clock_fj
end
.endc
.end
