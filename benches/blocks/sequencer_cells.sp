* sequencer: static VDDL current of one kit flip-flop and of the small kit gates, against VDDL (schematic, kit models)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vddl=0.45
.param vhi={vddl*0.999999-1n}
.param vlo=1n
.options gmin=1e-15 abstol=1e-16 reltol=1e-4 method=gear maxord=1 chgtol=1e-16

* No edge reaches a cell: every input is held at a rail, and each flip-flop is put in its state
* by .ic on its latch nodes (held in the operating point, free from the first step). Each cell
* has its own meter, and its high inputs hang on the metered node, so a meter reads everything
* that the cell takes from VDDL.

Vvddl vddl 0 {vddl}

* FLIP-FLOP sg13g2_dfrbpq_1, RESET_B high; name: q state, d level, clock level
V1 v1 vddl 0
X1 q1 0 0 v1 v1 0 sg13g2_dfrbpq_1 ; Q 0, D 0, clock low
V2 v2 vddl 0
X2 q2 0 v2 v2 v2 0 sg13g2_dfrbpq_1 ; Q 0, D 1, clock low
V3 v3 vddl 0
X3 q3 0 0 v3 v3 0 sg13g2_dfrbpq_1 ; Q 1, D 0, clock low
V4 v4 vddl 0
X4 q4 0 v4 v4 v4 0 sg13g2_dfrbpq_1 ; Q 1, D 1, clock low
V5 v5 vddl 0
X5 q5 v5 0 v5 v5 0 sg13g2_dfrbpq_1 ; Q 0, D 0, clock high
V6 v6 vddl 0
X6 q6 v6 v6 v6 v6 0 sg13g2_dfrbpq_1 ; Q 1, D 1, clock high

* LATCH NODES, NEAR THE RAILS: a node started exactly on a rail gives NaN in the kit's gate-current
* model; slave net5 (= Q) and net2, master net6 and net4 (= D while the clock is low)
.ic v(x1.net5)={vlo} v(x1.net2)={vhi} v(x1.net6)={vhi} v(x1.net4)={vlo}
.ic v(x2.net5)={vlo} v(x2.net2)={vhi} v(x2.net6)={vlo} v(x2.net4)={vhi}
.ic v(x3.net5)={vhi} v(x3.net2)={vlo} v(x3.net6)={vhi} v(x3.net4)={vlo}
.ic v(x4.net5)={vhi} v(x4.net2)={vlo} v(x4.net6)={vlo} v(x4.net4)={vhi}
.ic v(x5.net5)={vlo} v(x5.net2)={vhi} v(x5.net6)={vhi} v(x5.net4)={vlo}
.ic v(x6.net5)={vhi} v(x6.net2)={vlo} v(x6.net6)={vlo} v(x6.net4)={vhi}

* GATES, EACH INPUT STATE THAT A HOLD CAN LEAVE THEM IN
V11 v11 vddl 0
X11 y11 0 v11 0 sg13g2_inv_1
V12 v12 vddl 0
X12 y12 v12 v12 0 sg13g2_inv_1
V13 v13 vddl 0
X13 y13 0 0 v13 0 sg13g2_nand2_1
V14 v14 vddl 0
X14 y14 v14 0 v14 0 sg13g2_nand2_1
V15 v15 vddl 0
X15 y15 v15 v15 v15 0 sg13g2_nand2_1
V16 v16 vddl 0
X16 y16 0 0 v16 0 sg13g2_nor2_1
V17 v17 vddl 0
X17 y17 v17 0 v17 0 sg13g2_nor2_1
V18 v18 vddl 0
X18 y18 v18 v18 v18 0 sg13g2_nor2_1
V19 v19 vddl 0
X19 y19 0 0 v19 0 sg13g2_xnor2_1
V20 v20 vddl 0
X20 y20 v20 0 v20 0 sg13g2_xnor2_1
V21 v21 vddl 0
X21 y21 0 v21 0 sg13g2_buf_1
V22 v22 vddl 0
X22 y22 v22 v22 0 sg13g2_buf_1
V23 v23 vddl 0
X23 y23 0 v23 0 sg13g2_buf_2
V24 v24 vddl 0
X24 y24 v24 0 v24 0 sg13g2_and2_1
V25 v25 vddl 0
X25 y25 0 0 0 v25 0 sg13g2_nor3_1
V26 v26 vddl 0
X26 y26 v26 v26 v26 v26 0 sg13g2_nand3_1
V27 v27 vddl 0
X27 y27 v27 0 sg13g2_tiehi

* LATCH sg13g2_dlhrq_1, RESET_B high: transparent with D high (a set-only latch in hold), and holding 0
V28 v28 vddl 0
X28 y28 v28 v28 v28 v28 0 sg13g2_dlhrq_1 ; Q 1, D 1, gate high
V29 v29 vddl 0
X29 y29 0 0 v29 v29 0 sg13g2_dlhrq_1 ; Q 0, D 0, gate low
.ic v(x29.qint)={vlo} v(x29.qint_b)={vhi}

* OUTPUT LOADS: one gate and its wire
C1 q1 0 2f
C2 q2 0 2f
C3 q3 0 2f
C4 q4 0 2f
C5 q5 0 2f
C6 q6 0 2f
C11 y11 0 2f
C12 y12 0 2f
C13 y13 0 2f
C14 y14 0 2f
C15 y15 0 2f
C16 y16 0 2f
C17 y17 0 2f
C18 y18 0 2f
C19 y19 0 2f
C20 y20 0 2f
C21 y21 0 2f
C22 y22 0 2f
C23 y23 0 2f
C24 y24 0 2f
C25 y25 0 2f
C26 y26 0 2f
C27 y27 0 2f
C28 y28 0 2f
C29 y29 0 2f

.csparam vddl_v={vddl}
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) i(V1) i(V2) i(V3) i(V4) i(V5) i(V6) i(V11) i(V12) i(V13)
+ i(V14) i(V15) i(V16) i(V17) i(V18) i(V19) i(V20) i(V21) i(V22) i(V23) i(V24) i(V25) i(V26) i(V27)
+ i(V28) i(V29) v(y28) v(y29)

.control
set num_threads=1
tran 100u 20m
let tend = time[length(time) - 1]
if tend < 20m
  echo "FAIL transient stopped at $&tend s"
  quit 1
end

* STATES HELD: Q of X1, X2, X5 low, of X3, X4, X6 high, at the end
let fail = 0
let lo = 0.1 * vddl_v
let hi = 0.9 * vddl_v
meas tran e1 find v(q1) at=20m
meas tran e2 find v(q2) at=20m
meas tran e3 find v(q3) at=20m
meas tran e4 find v(q4) at=20m
meas tran e5 find v(q5) at=20m
meas tran e6 find v(q6) at=20m
meas tran e28 find v(y28) at=20m
meas tran e29 find v(y29) at=20m
if e1 > lo | e2 > lo | e5 > lo | e3 < hi | e4 < hi | e6 < hi | e28 < hi | e29 > lo
  let fail = 1
end

* CURRENTS, SECOND HALF OF THE RUN, IN PA; the first half must agree within 1 %
let n = 0
let worst = 0
foreach k 1 2 3 4 5 6 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  meas tran ia avg i(V$k) from=2m to=11m
  meas tran ib avg i(V$k) from=11m to=20m
  let i$k = -1e12 * ib
  let dev = abs(ib - ia) / abs(ib)
  let worst = worst + (dev - worst) * (dev gt worst)
end
if worst > 0.01
  let fail = 1
end

* flip-flop: clock low, mean of four states; clock high, mean of two; hold: half the time each
let ff_lo_pa = (i1 + i2 + i3 + i4) / 4
let ff_hi_pa = (i5 + i6) / 2
let ff_pa = (ff_lo_pa + ff_hi_pa) / 2
let inv1_pa = (i11 + i12) / 2
let nand2_pa = (i13 + i14 + i15) / 3
let nor2_pa = (i16 + i17 + i18) / 3
let xnor2_pa = (i19 + i20) / 2
let buf1_pa = (i21 + i22) / 2
let spread_pct = 100 * worst
echo "vddl = $&vddl_v"
echo "ff_q0d0_lo_pa = $&i1"
echo "ff_q0d1_lo_pa = $&i2"
echo "ff_q1d0_lo_pa = $&i3"
echo "ff_q1d1_lo_pa = $&i4"
echo "ff_q0_hi_pa = $&i5"
echo "ff_q1_hi_pa = $&i6"
echo "ff_lo_pa = $&ff_lo_pa"
echo "ff_hi_pa = $&ff_hi_pa"
echo "ff_pa = $&ff_pa"
echo "inv1_pa = $&inv1_pa"
echo "nand2_pa = $&nand2_pa"
echo "nor2_pa = $&nor2_pa"
echo "xnor2_pa = $&xnor2_pa"
echo "buf1_pa = $&buf1_pa"
echo "buf2_pa = $&i23"
echo "and2_pa = $&i24"
echo "nor3_pa = $&i25"
echo "nand3_pa = $&i26"
echo "tiehi_pa = $&i27"
echo "latch_q1_open_pa = $&i28"
echo "latch_q0_hold_pa = $&i29"
echo "halves_pct = $&spread_pct"
echo "fail = $&fail"
.endc
.end
