* vddl_reg: loop settling after a load step, on a current-source load
.include ../../cells/vddl_reg.spice
.param iload=4.4n
.options gmin=1e-15 abstol=1e-16 reltol=1e-4 method=gear chgtol=1e-16

* SUPPLY AND TAP
Vvdd vdd 0 PWL(0 0 10u {vdd})
Bladder ladder 0 V=v(vdd)/2
Rtap ladder tl 300meg
Ctap tl 0 5f

X1 vdd 0 tl vddl vddl_reg

* LOAD: THE SEQUENCER'S LEAKAGE AT THE CORNER, UP BY HALF FROM 40 MS TO 140 MS
* a current source has no conductance, so it damps the loop least
Iload vddl 0 PWL(0 {iload} 40m {iload} 40.01m {1.5*iload} 140m {1.5*iload} 140.01m {iload})

.csparam iload_v={iload}
.save v(vddl) v(x1.o)

.control
set num_threads=1
tran 10u 240m
meas tran v0 avg v(vddl) from=35m to=40m
meas tran v1 avg v(vddl) from=135m to=140m
meas tran v2 avg v(vddl) from=235m to=240m

* EXTREMES AFTER EACH STEP, AND HOW FAR THE RECOVERY SWINGS PAST THE FINAL VALUE
let v = v(vddl)
let n = length(time)
let low = 10
let high = -10
let t_low = 0
let t_high = 0
let k = 0
while k < n
  if time[k] > 40m & time[k] < 140m & v[k] < low
    let low = v[k]
    let t_low = time[k]
  end
  if time[k] > 140m & time[k] < 240m & v[k] > high
    let high = v[k]
    let t_high = time[k]
  end
  let k = k + 1
end
let past_up = v1
let past_down = v2
let k = 0
while k < n
  if time[k] > t_low & time[k] < 140m & v[k] > past_up
    let past_up = v[k]
  end
  if time[k] > t_high & time[k] < 240m & v[k] < past_down
    let past_down = v[k]
  end
  let k = k + 1
end

* a second-order loop swings past by exp(-pi zeta / sqrt(1 - zeta^2)) of the excursion
let dip_mv = (v0 - low) * 1000
let bump_mv = (high - v2) * 1000
let ring_after_dip_pct = 100 * (past_up - v1) / (v1 - low)
let ring_after_bump_pct = 100 * (v2 - past_down) / (high - v2)
let settle_dip_ms = (t_low - 40m) * 1000
let fail = 0
if dip_mv <= 0 | bump_mv <= 0 | ring_after_dip_pct > 20 | ring_after_bump_pct > 20
  let fail = 1
end
echo "dip_mv = $&dip_mv"
echo "bump_mv = $&bump_mv"
echo "time_to_lowest_ms = $&settle_dip_ms"
echo "ring_after_dip_pct = $&ring_after_dip_pct"
echo "ring_after_bump_pct = $&ring_after_bump_pct"
echo "fail = $&fail"
.endc
.end
