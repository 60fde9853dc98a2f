comparator input-referred noise from noisy decisions
* ==============================================================================
* noise.sp    Input-referred noise, .noise sizing and decision fractions
* ==============================================================================
* The preamplifier is first held at its mid-integration point: the clock is
* high, so the tail is on and the precharge switches are off, and DA and DB
* are held at two thirds of the supply, half way between the precharge level
* and the level near the reset devices' threshold where the latch takes
* over. The output is the difference of the currents into the two holds.
* .noise gives the input-referred density there, which is white from about
* 10 MHz to past 1 GHz, and the value at 100 MHz sizes the noise source.
*
* The source is the sum of the 200 tones of benches/noise_source.sp, one at a
* random frequency in each 50 MHz band up to 10 GHz, which stands for white
* noise of that density over the band. ngspice's trnoise takes no seed, and
* trrandom steps at every sample, which made a run five times slower, so the
* tones keep each run the same and the time steps long. With the preamplifier
* still held and the tones on, the hold currents pass through a 500 MHz
* low-pass, and their rms from 5 to 100 ns must come within 10 % of the .noise
* integral at the same node from 1 MHz to 10 GHz. The low-pass keeps both
* inside the white band, where the source stands for the devices.
*
* The holds are then opened, and the clock runs at 200 MHz, high for 3 ns
* because near the trip point the latch can take longer than the 2 ns
* evaluate phase of 250 MHz. A noiseless
* bisection finds the trip point, and 160 decisions are made with the tones
* on, 32 at each of five inputs 0.3 mV apart about the trip point, in the
* shuffled order of benches/noise_source.sp. Each is echoed as
* "noise decision K input X mV high|low|undecided", and benches/probit.py
* fits them for noise_mv. A decision is undecided when its outputs are not
* apart across half the supply 20 ps before the clock falls. Such a decision
* lies at the trip point, where either outcome is as likely, and the fit
* leaves it out and counts it. Code 32.
*
* No decision is echoed when the static check misses, when an end of the
* bisection's window does not decide its own way, or when more than 8 of the
* 160 decisions are undecided.

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse(0 0 0.2n 20p 20p 1.98n 4n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* differential input: trip point, steps, tones, and the .noise port
VCM cm 0 {vcm}
VTRIP trip 0 0
VSTEP step 0 0
VSCALE scale 0 0
.include $ROOT/benches/noise_source.sp
VPORT port 0 dc 0 ac 1
BIDP inp cm V = 0.5 * (v(port) + v(trip) + v(step) * v(ladder) + v(tones))
BIDN cm inn V = 0.5 * (v(port) + v(trip) + v(step) * v(ladder) + v(tones))

* code 32
VHIGH high 0 {vdd}
VLOW low 0 0

XDUT vdd vss clk inp inn outp outn high low low low low low comparator
COUTP outp 0 10f
COUTN outn 0 10f

* holds on DA and DB, their current difference at 1 MV/A, and the low-pass
VHA holda 0 {2 * vdd / 3}
VHB holdb 0 {2 * vdd / 3}
RHA holda xdut.da 1m noisy=0
RHB holdb xdut.db 1m noisy=0
HA sensea 0 VHA 1meg
HB sense sensea VHB -1meg
RLP sense filtered 1k noisy=0
CLP filtered 0 0.3183p

.control
set num_threads=1
set failed = 0
op
let supply = v(vdd)
set supply = "$&supply"

* input-referred density at 100 MHz, and the integral at the low-pass
noise v(filtered) VPORT dec 20 1e6 1e10
setplot noise1
let density = inoise_spectrum[40]
set density = "$&density"
setplot noise2
let expected = onoise_total
set expected = "$&expected"

* static case with the tones on
alter VSCALE dc = $density
tran 20p 100n
linearize v(filtered)
* the first 5 ns, 16 time constants of the low-pass, are left out
let last = length(time) - 1
let settled = v(filtered)[250,$&last]
let measured = sqrt(mean((settled - mean(settled))^2))
let ratio = measured / $expected
set ratio = "$&ratio"
echo "noise: static rms $&measured V against $expected V from .noise"
if (ratio lt 0.9) or (ratio gt 1.1)
  echo "noise: the static rms misses the .noise integral by more than 10 %"
  set failed = 1
end

* holds opened, clock at 200 MHz, noiseless bisection of the trip point
alter RHA = 1e12
alter RHB = 1e12
alter VSCALE dc = 0
alter @VCLKIN[pulse] = [ $supply 0 0.2n 20p 20p 2.98n 5n ]
let level = 0.8 * $supply
set decided = "$&level"
set low = -5e-3
set high = 5e-3
foreach end $low $high
  alter VTRIP dc = $end
  delete all
  stop when v(outp) > $decided
  stop when v(outn) > $decided
  tran 20p 3.2n
  let last = length(v(outp)) - 1
  let swing = v(outp)[last] - v(outn)[last]
  if ((swing * $end) lt 0) or (abs(swing) lt (0.5 * $supply))
    echo "noise: the bisection's window end $end V does not decide its own way"
    set failed = 1
  end
end
repeat 8
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter VTRIP dc = $middle
  delete all
  stop when v(outp) > $decided
  stop when v(outn) > $decided
  tran 20p 3.2n
  let last = length(v(outp)) - 1
  if v(outp)[last] gt v(outn)[last]
    set high = $middle
  else
    set low = $middle
  end
end
let trip = ($low + $high) / 2
set trip = "$&trip"

* decisions with the tones on
if $failed = 0
  delete all
  alter VTRIP dc = $trip
  alter VSTEP dc = 0.3m
  alter VSCALE dc = $density
  tran 20p 800.2n
  linearize v(outp) v(outn) v(ladder)
  let half = 0.5 * $supply
  let inputs = vector(160)
  let highs = vector(160)
  let lows = vector(160)
  let cycle = 0
  repeat 160
    * the clock rises 0.2 ns into each cycle and falls 3 ns later
    let read = floor((cycle * 5e-9 + 3.2e-9 - 20e-12) / 20e-12 + 0.5)
    let inputs[cycle] = 1000 * ($trip + 0.3e-3 * v(ladder)[read])
    let highs[cycle] = (v(outp)[read] gt half) and (v(outn)[read] lt half)
    let lows[cycle] = (v(outn)[read] gt half) and (v(outp)[read] lt half)
    let cycle = cycle + 1
  end
  let undecided = floor(160 - mean(highs + lows) * 160 + 0.5)
  set undecided = "$&undecided"
  if undecided gt 8
    echo "noise: $undecided of the 160 decisions have not resolved"
    set failed = 1
  end
end
if $failed = 0
  let cycle = 0
  repeat 160
    let input = inputs[cycle]
    set word = undecided
    if highs[cycle] gt 0
      set word = high
    end
    if lows[cycle] gt 0
      set word = low
    end
    echo "noise decision $&cycle input $&input mV $word"
    let cycle = cycle + 1
  end
end

* figures
if $failed = 0
  let noise_density_nv = 1e9 * $density
  let noise_static_ratio = $ratio
  let noise_trip_mv = 1000 * $trip
  print noise_density_nv
  print noise_static_ratio
  print noise_trip_mv
end
.endc
.end
