hold droop: bn2 through 240 s of hold at 70 C, guard offset forced both ways
.include ../../cells/divider.spice
.include ../../cells/bias_loop.spice
.include ../../cells/hold_core.spice
.include ../../cells/hold_mirror.spice
.include ../../cells/hold_node.spice
.include ../../cells/hold_amp.spice
.include ../../cells/ramp.spice
.temp 70

* CASES
* case 0: the guard's random offset forced to +3 sigma and to -3 sigma on top of its systematic one
* case 1: offset nulled, no leak: must read under 0.1 mV in 240 s
* case 2: offset nulled, 3.5 POhm from bn2 to VSS (100 aA at 0.35 V): must read leak_expected_mv
*   within 10%, the leak's own current over 240 s on the capacitance that the bench measures (1.2 mV
*   on the 20.2 pF of the first landing, about 0.3 mV on this Chold)
.param case=0
.param vos3s=0.72m ; guard offset at 3 sigma: 30 seeds of hold_offset.sp at tt (sigma 240 uV)
.param rleak={case == 2 ? 3.5e15 : 1e40}
.csparam case={case}
.csparam vos3s={vos3s}
.csparam rleak={rleak}

* abstol and chgtol 1e-18: 0.32 fA on 20 pF is the whole budget of the drift row
.options method=gear maxord=1 reltol=1e-4 abstol=1e-18 chgtol=1e-18 gmin=1e-18

* SEQUENCE FROM A SUPPLY RAMP, PHASES THROUGH 10 KOHM
* reset (bias on, bn1 on bn) to 60 ms, P1 to 0.66 s, P2 and P3 to 0.76 s, P4a to 0.86 s, then hold
* with the bias loop off, the guard on bn1 and the ramp on iheld, the oscillator still. The drift
* is timed from 1.0 s. bn2 starts preset (bn2ic), since an operating point with the supply up
* fails: bn2 hangs on Mc's femtosiemens.
.param bn2ic=0.35
.ic v(xhold.bn2)={bn2ic}
vdd VDD 0 pwl(0 0 1m {vdd})
* phase inputs as Norton sources (a current into 10 kOhm): a voltage source's branch current of
* femtoamps stalled the step at this abstol ('trouble with node vgu#branch')
* the extra points before the fall of en keep the step short there: with a long step into it, the
* fall stopped on 'timestep too small' at fast_hot
ien 0 en pwl(0 0 1m {vdd / 10k} 0.85 {vdd / 10k} 0.855 {vdd / 10k} 0.858 {vdd / 10k} 0.859 {vdd / 10k} 0.8595 {vdd / 10k} 0.86 {vdd / 10k} 0.861 0 0.862 0 0.865 0 0.87 0 0.88 0 0.9 0)
rens en 0 10k
ip1 0 p1 pwl(0 0 60m 0 61m {vdd / 10k} 0.66 {vdd / 10k} 0.661 0)
rp1 p1 0 10k
igu 0 guard pwl(0 0 0.76 0 0.761 {vdd / 10k})
rgu guard 0 10k
ihe 0 held pwl(0 0 0.76 0 0.761 {vdd / 10k})
rhe held 0 10k
rtr VDD trim4 10k
rtr3 0 trim3 10k
rtr2 0 trim2 10k
rtr1 0 trim1 10k
rtr0 0 trim0 10k
rdir dir 0 10k
rrst VDD rst_n 10k

xdiv VDD 0 t7 t6 t5 t4 t3 t2 t1 divider
xbias VDD 0 en t7 bn trim4 trim3 trim2 trim1 trim0 bias_loop
xhold VDD 0 bn t5 cbias_hi il ih p1 guard hold_core
xramp VDD 0 il ih held dir rst_n rmp cbias_hi cbias_lo ramp

* MC'S N-WELL ON BN1 AGAINST THE SUBSTRATE
* Neither the schematic nor the extraction holds this junction (Magic extracts no well diode), yet
* at 70 C it draws about 12 pA out of bn1, which the guard must supply through its output
* resistance: a shift of its offset. The kit has no plain n-well diode; its n-well to substrate
* junction of the isolation box (ddnwpsub, diodes.lib) stands in, sized as Mc's drawn well with its
* tie strip (506 x 3.4 um, docs/notes/hold_layout.md). Case 0 only: the known cases check the
* charge probe with no leak but their own.
.param nwell_l=506u
.if (case == 0)
XDW xhold.bn1 0 ddnwpsub w=3.4u l={nwell_l}
.endif

* LEAK, STEADYING CAPACITOR AND CHARGE PROBE ON BN2
* cbench holds bn2's operating point against the simulator's rounding noise (see below); the
* figures use the cell's own capacitance, measured at the end with 50 pC in 1 ms
.param cbench=1n
.csparam cbench={cbench}
rleak xhold.bn2 nleak {rleak}
vleak nleak 0 0
cbench xhold.bn2 0 {cbench}
ical 0 xhold.bn2 pwl(0 0 241.1 0 241.100001 50n 241.101 50n 241.101001 0)

.save v(xhold.bn2) v(xhold.bn1) v(bn) i(vleak) @n.xhold.xnode.xmc.nsg13_lv_pmos[ige] @n.xhold.xnode.xmd.nsg13_lv_nmos[ige] @n.xhold.xamp.xmp1.nsg13_hv_pmos[ige] @n.xhold.xmir.xm1h_0.nsg13_hv_nmos[ige]

.control
* bn2's own voltage cannot carry the figure. The kit's lv PSP model puts a gate resistance of
* 0.02 Ohm (Mc 0.15 by 300 um) between bn2 and Mc's inner gate, and in double precision that leaves
* femtoamps of noise in every step's balance at bn2: -44 mV in 240 s at tt with no cbench. The
* drift is therefore the charge that crosses every conducting path into bn2 (the gate current of
* Mc and of the hv gates, and the leak resistor) over the cell's capacitance at bn2. The charge
* depends on bn1 - bn2, which the guard sets, not on the capacitance, so cbench (1 nF, an ideal
* capacitor, which adds no noise) only keeps the operating point in place.
set fail = 0
set dv = @n.xhold.xamp.xmp1.nsg13_hv_pmos[delvto]

* PRESET: bn AND THE LIFT OF BN2 AS THE TAIL NODE CHARGES, WITH BN2 STARTED AT A GUESS; THE RUNS
* THAT FOLLOW START BN2 THE LIFT BELOW BN (P1 CANNOT MOVE CBENCH FAR, NOR NEEDS TO)
tran 1m 59m 0 1m
let x = 1e9
let y = 1e9
meas tran x find v(bn) at=59m
meas tran y find v(xhold.bn2) at=59m
if x > 1e8 or y > 1e8
  set fail = 1
end
let x = x - (y - 0.35)
set bn2ic = "$&x"

* SYSTEMATIC OFFSET, FOR THE NULLED CASES: A RUN INTO HOLD WITH DELVTO 0
if case = 0
  let x = vos3s
  set d_1 = "$&x"
  let x = -vos3s
  set d_2 = "$&x"
  set runs = ( 1 2 )
else
  alterparam bn2ic = $bn2ic
  reset
  tran 1m 1.0 0 1m
  let vmc = v(xhold.bn1) - v(xhold.bn2)
  let b1 = 1e9
  meas tran b1 find vmc at=1.0
  if b1 > 1e8
    set fail = 1
  end
  let x = -b1
  set d_3 = "$&x"
  set runs = ( 3 )
end

* HOLD RUNS: 1 AND 2 THE FORCED OFFSETS, 3 NULLED
foreach run $runs
  if $run = 1
    set dcur = $d_1
    set name = pos
  end
  if $run = 2
    set dcur = $d_2
    set name = neg
  end
  if $run = 3
    set dcur = $d_3
    set name = null
  end
  alterparam bn2ic = $bn2ic
  reset
  alter $dv = $dcur
  tran 1m 241.2 0 1
  * current into bn2: the PSP models report a PMOS's gate current out of the gate (into bn2) and an
  * NMOS's into it (the down element Md: its gate current out of bn2 into the gate); M1H's ten units
  * counted as ten of its first (hv gates: below 1e-20 A/um2)
  let iin = @n.xhold.xnode.xmc.nsg13_lv_pmos[ige] - @n.xhold.xnode.xmd.nsg13_lv_nmos[ige] + @n.xhold.xamp.xmp1.nsg13_hv_pmos[ige] - 10 * @n.xhold.xmir.xm1h_0.nsg13_hv_nmos[ige] - i(vleak)
  let vmc = v(xhold.bn1) - v(xhold.bn2)
  let q1 = 1e9
  let q2 = 1e9
  let a0 = 1e9
  let a2 = 1e9
  let e0 = 1e9
  let i0 = 1e9
  let j0 = 1e9
  let c0 = 1e9
  let c1 = 1e9
  let va = 1e9
  meas tran q1 integ iin from=1.0 to=121.0
  meas tran q2 integ iin from=1.0 to=241.0
  meas tran a0 find v(xhold.bn2) at=1.0
  meas tran a2 find v(xhold.bn2) at=241.0
  meas tran e0 find vmc at=1.0
  meas tran i0 find @n.xhold.xnode.xmc.nsg13_lv_pmos[ige] at=1.0
  meas tran j0 find @n.xhold.xnode.xmd.nsg13_lv_nmos[ige] at=1.0
  meas tran c0 find v(xhold.bn2) at=241.1
  meas tran c1 find v(xhold.bn2) at=241.2
  meas tran va avg v(xhold.bn2) from=1.0 to=241.0
  if q1 > 1e8 or q2 > 1e8 or a0 > 1e8 or a2 > 1e8 or e0 > 1e8 or i0 > 1e8 or j0 > 1e8 or c0 > 1e8 or c1 > 1e8 or va > 1e8
    set fail = 1
  end
  let cbn2 = 50e-12 / (c1 - c0) - cbench
  let x = q1 / cbn2 * 1e3
  set d120_$name = "$&x"
  let x = q2 / cbn2 * 1e3
  set d240_$name = "$&x"
  let x = (a2 - a0) * 1e3
  set raw240_$name = "$&x"
  let x = a0
  set bn2_$name = "$&x"
  let x = e0 * 1e3
  set vos_$name = "$&x"
  let x = i0 * 1e15
  set imc_$name = "$&x"
  let x = -j0 * 1e15
  set imd_$name = "$&x"
  let x = cbn2 * 1e12
  set cbn2 = "$&x"
  set v0_$name = "$&a0"
  set vavg_$name = "$&va"
end

* FIGURES
let cbn2_pf = $cbn2
print cbn2_pf
if case = 0
  let vos_pos_mv = $vos_pos
  let vos_neg_mv = $vos_neg
  let offset_shift_per_3sigma = (vos_pos_mv - vos_neg_mv) / (2 * vos3s * 1e3)
  let imc_pos_fa = $imc_pos
  let imc_neg_fa = $imc_neg
  let imd_pos_fa = $imd_pos
  let imd_neg_fa = $imd_neg
  let drift_120s_pos_mv = $d120_pos
  let drift_120s_neg_mv = $d120_neg
  let drift_240s_pos_mv = $d240_pos
  let drift_240s_neg_mv = $d240_neg
  let raw_bn2_240s_pos_mv = $raw240_pos
  let raw_bn2_240s_neg_mv = $raw240_neg
  let drift_120s_mv = max(abs(drift_120s_pos_mv), abs(drift_120s_neg_mv))
  let drift_240s_mv = max(abs(drift_240s_pos_mv), abs(drift_240s_neg_mv))
  print vos_pos_mv vos_neg_mv offset_shift_per_3sigma imc_pos_fa imc_neg_fa imd_pos_fa imd_neg_fa
  print drift_120s_pos_mv drift_120s_neg_mv drift_240s_pos_mv drift_240s_neg_mv
  let bn2_hold_v = $bn2_pos
  print raw_bn2_240s_pos_mv raw_bn2_240s_neg_mv bn2_hold_v
  print drift_120s_mv drift_240s_mv
else
  let vos_null_mv = $vos_null
  let imc_null_fa = $imc_null
  let drift_120s_mv = $d120_null
  let drift_240s_mv = $d240_null
  let raw_bn2_240s_mv = $raw240_null
  print vos_null_mv imc_null_fa drift_120s_mv drift_240s_mv raw_bn2_240s_mv
  if case = 2
    * the leak resistor's own current over 240 s on the measured capacitance
    let leak_expected_mv = -$vavg_null / rleak * 240 / cbn2_pf * 1e15
    let leak_error_pct = (drift_240s_mv / leak_expected_mv - 1) * 100
    print leak_expected_mv leak_error_pct
  end
end
echo "fail = $fail"
.endc
.end
