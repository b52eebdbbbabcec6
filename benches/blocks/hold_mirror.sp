hold mirror: M0 (20 units) against M1H (10 in series) with bn2 at bn, the hold core alone
* The 200:1 ratio that runs the oscillator in hold: Iref into the diode M0, the held copy M1H
* with its gate bn2 charged to bn, each output into a PMOS diode like the ramp's reference line.
* Reset phase (p1 and guard low): the equalising switch holds bn1 at bn, so Mc sees no voltage.
* Figures: ratio_held = Iref / I(iheld) (the row), ratio_live = Iref / I(ilive), bn_mv, and
* bn2_minus_bn_uv (how well the preset held).
.include ../../cells/hold_core.spice
.include ../../cells/hold_mirror.spice
.include ../../cells/hold_node.spice
.include ../../cells/hold_amp.spice
.options method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-16 gmin=1e-15

* Iref at code 16 (architecture: 29 nA, Iosc = Iref / 200 = 147 pA)
.param iref=29.4n
* bn2 has no DC path but Mc's gate: it starts at bn2ic (.ic), which the second run sets to bn
.param bn2ic=0.35
.ic v(xhold.bn2)={bn2ic}

vdd VDD 0 {vdd}
vt5 t5 0 {vdd*5/8}
iref VDD ib {iref}
vmb ib bn 0
vp1 p1 0 0
vgu guard 0 0
* loads: the ramp's reference line (eight 4/4 units, one 32/4 device; its gate is cbias_hi, which
* the amplifier's tail copies) on ilive, and the same diode on iheld; 0 V sources measure
xdl il il VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
vml il ilive 0
xdh ih ih VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
vmh ih iheld 0
xhold VDD 0 bn t5 il ilive iheld p1 guard hold_core

.save v(bn) v(xhold.bn2) i(vml) i(vmh) i(vmb)

.control
set num_threads=1
* first run: bn; second run: bn2 preset to it, so M1H's gate sits where programming leaves it
let bn1st = 1e9
tran 1m 20m 0 1m
meas tran bn1st find v(bn) at=20m
if bn1st > 1e8
  echo "hold_mirror: no bn in the first run"
  quit 1
end
alterparam bn2ic = $&bn1st
reset
let bnv = 1e9
let ih = 1e9
let il = 1e9
let ib = 1e9
let b2 = 1e9
tran 1m 20m 0 1m
meas tran bnv find v(bn) at=20m
meas tran b2 find v(xhold.bn2) at=20m
meas tran ih find i(vmh) at=20m
meas tran il find i(vml) at=20m
meas tran ib find i(vmb) at=20m
if bnv > 1e8 or ih > 1e8 or il > 1e8 or ib > 1e8 or b2 > 1e8
  echo "hold_mirror: a measure failed"
  quit 1
end
let ratio_held = ib / ih
let ratio_live = ib / il
let bn_mv = bnv * 1e3
let bn2_minus_bn_uv = (b2 - bnv) * 1e6
print ratio_held ratio_live bn_mv bn2_minus_bn_uv
.endc
.end
