threshold spread of lone diode-connected devices
* ==============================================================================
* pelgrom.sp    Gate-source spread of lone diode-connected devices
* ==============================================================================
* Every device is diode-connected and fed the same drain current from its own
* source, so the spread of its gate-source voltage is the spread of its
* threshold. The caller sets width, length and current (in um and A) and loads
* the mismatch section with a seed. Every leaf instance draws its own sample.
* Each run holds 200 nfets and 200 pfets, all of the one size.

VDD vdd 0 {vdd}

* one device each
.subckt nfet_diode vdd
I1 vdd g {current}
X1 g g 0 0 sky130_fd_pr__nfet_01v8_lvt w={width} l={length}
.ends

.subckt pfet_diode vdd
I1 g 0 {current}
X1 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w={width} l={length}
.ends

* rows of ten
.subckt nfet_row vdd
X0 vdd nfet_diode
X1 vdd nfet_diode
X2 vdd nfet_diode
X3 vdd nfet_diode
X4 vdd nfet_diode
X5 vdd nfet_diode
X6 vdd nfet_diode
X7 vdd nfet_diode
X8 vdd nfet_diode
X9 vdd nfet_diode
.ends

.subckt pfet_row vdd
X0 vdd pfet_diode
X1 vdd pfet_diode
X2 vdd pfet_diode
X3 vdd pfet_diode
X4 vdd pfet_diode
X5 vdd pfet_diode
X6 vdd pfet_diode
X7 vdd pfet_diode
X8 vdd pfet_diode
X9 vdd pfet_diode
.ends

* nfet bank, 20 rows
XN0  vdd nfet_row
XN1  vdd nfet_row
XN2  vdd nfet_row
XN3  vdd nfet_row
XN4  vdd nfet_row
XN5  vdd nfet_row
XN6  vdd nfet_row
XN7  vdd nfet_row
XN8  vdd nfet_row
XN9  vdd nfet_row
XN10 vdd nfet_row
XN11 vdd nfet_row
XN12 vdd nfet_row
XN13 vdd nfet_row
XN14 vdd nfet_row
XN15 vdd nfet_row
XN16 vdd nfet_row
XN17 vdd nfet_row
XN18 vdd nfet_row
XN19 vdd nfet_row

* pfet bank, 20 rows
XP0  vdd pfet_row
XP1  vdd pfet_row
XP2  vdd pfet_row
XP3  vdd pfet_row
XP4  vdd pfet_row
XP5  vdd pfet_row
XP6  vdd pfet_row
XP7  vdd pfet_row
XP8  vdd pfet_row
XP9  vdd pfet_row
XP10 vdd pfet_row
XP11 vdd pfet_row
XP12 vdd pfet_row
XP13 vdd pfet_row
XP14 vdd pfet_row
XP15 vdd pfet_row
XP16 vdd pfet_row
XP17 vdd pfet_row
XP18 vdd pfet_row
XP19 vdd pfet_row

.control
set num_threads=1
op

* one line a device
* The braces in {$row} end the variable name, because a bare $row.x1 would be
* read as the variable row.x1.
set row = 0
repeat 20
  set unit = 0
  repeat 10
    let vgs_nfet = v(xn{$row}.x{$unit}.g)
    print vgs_nfet
    let vgs_pfet = v(vdd) - v(xp{$row}.x{$unit}.g)
    print vgs_pfet
    let next = $unit + 1
    set unit = "$&next"
  end
  let next = $row + 1
  set row = "$&next"
end
.endc
.end
