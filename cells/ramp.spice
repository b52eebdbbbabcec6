.subckt ramp VDD VSS ilive iheld held dir rst_n ramp cbias_hi cbias_lo

* CONTROL INVERTERS
XMHN heldb held VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static logic, hv for fA leakage
XMHP heldb held VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static logic
XMDN dirb dir VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives four switch gates
XMDP dirb dir VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives four switch gates
XMRN rst rst_n VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clamp enable
XMRP rst rst_n VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clamp enable

* DRAIN-SIDE STEERING
* the selected current goes to the reference (cbias_hi), the other to the dummy diode, so both hold-stage
* drains stay near VDD - Vsg. Each path is two PMOS in series, each in its own n-well tied to its source:
* without body effect they still conduct at slow_cold, where cbias_hi is only 0.56 V.
XMSL1 sl1 held ilive sl1 sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ilive to reference, on with held = 0; own n-well
XMSL2 cbias_hi held sl1 cbias_hi sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second of the stack; own n-well
XMSL3 sl3 heldb ilive sl3 sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ilive to dummy, on with held = 1; own n-well
XMSL4 dum heldb sl3 dum sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second of the stack; own n-well
XMSH1 sh1 heldb iheld sh1 sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; iheld to reference, on with held = 1; own n-well
XMSH2 cbias_hi heldb sh1 cbias_hi sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second of the stack; own n-well
XMSH3 sh3 held iheld sh3 sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; iheld to dummy, on with held = 0; own n-well
XMSH4 dum held sh3 dum sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second of the stack; own n-well
* the dummy carries Iosc/4 of its own in two units, so with ilive near zero in hold it sits at the
* reference voltage and the off paths into cbias_hi see almost no drain-source voltage
XMDUM_0 dum dum VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS unit, Iosc/8 each
XMDUM_1 dum dum VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDB_0 dum cbias_lo VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NMOS unit, Iosc/8 each
XMDB_1 dum cbias_lo VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* UNITS
* Every current is a whole number of equal units in parallel (m) at Iosc/8 (PMOS 4/4 on cbias_hi, NMOS 1/80 on
* cbias_lo), so the ratios hold at every corner: series stacks and scaled devices were 0.5 to 1% off and moved
* with corner. Every unit works at Vds = Vx under a cascode of equal units (L = 16 um against DIBL), behind a
* copy of the two switches of the charge path, so the unit drains match whatever the cascode drains do.

* REFERENCE
* wide-swing cascoded diode; eight PMOS units are the 32/4 device the hold amplifier's tail copies
XMPR_0 xr cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; eight units: Iosc
XMPR_1 xr cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPR_2 xr cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPR_3 xr cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPR_4 xr cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPR_5 xr cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPR_6 xr cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPR_7 xr cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPRS1 xr1 VSS xr VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of the charge switch: the same drop at Iosc
XMPRS2 xr2 VSS xr1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; second of the stack
XMPRC_0 cbias_hi vcp xr2 VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, eight units
XMPRC_1 cbias_hi vcp xr2 VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRC_2 cbias_hi vcp xr2 VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRC_3 cbias_hi vcp xr2 VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRC_4 cbias_hi vcp xr2 VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRC_5 cbias_hi vcp xr2 VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRC_6 cbias_hi vcp xr2 VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRC_7 cbias_hi vcp xr2 VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CASCODE BIASES
* weak diodes at Iosc/4, at 10 (PMOS) and 30 (NMOS) times the current density of the cascode units, so Vx is
* 2.3 to 3 nUT: the reference cascode stays saturated at fast_hot, where the unit Vsg is only 0.17 V. vcn
* rises whenever cbias_hi is low, so the biases start from the forced reference current alone.
XMPVN_0 vcn cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two PMOS units: Iosc/4
XMPVN_1 vcn cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNVN vcn vcn VSS VSS sg13_hv_nmos w=0.3u l=72u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak diode: vcn = Vgs + Vx of the NMOS cascodes
XMNVP vcp vcn VSS VSS sg13_hv_nmos w=0.3u l=72u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copies Iosc/4 into the vcp diode
XMPVP vcp vcp VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode: VDD - vcp = Vsg + Vx of the PMOS cascodes

* CBIAS_LO
* two PMOS units into two NMOS units as a cascoded diode: Iosc/4
XMPL_0 xl cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two PMOS units
XMPL_1 xl cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPLS0 xl1 VSS xl VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch copy at a quarter of the current: four in series for each switch, not one device of 40 um, past the model range
XMPLS1 xl2 VSS xl1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPLS2 xl3 VSS xl2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPLS3 xl4 VSS xl3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPLS4 xl5 VSS xl4 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPLS5 xl6 VSS xl5 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPLS6 xl7 VSS xl6 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPLS7 xl8 VSS xl7 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPLC_0 cbias_lo vcp xl8 VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, two units
XMPLC_1 cbias_lo vcp xl8 VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNLC_0 cbias_lo vcn yl8 VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NMOS cascode, two units
XMNLC_1 cbias_lo vcn yl8 VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNLS0 yl1 VDD yl VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch copy, as XMPLS0
XMNLS1 yl2 VDD yl1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLS2 yl3 VDD yl2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLS3 yl4 VDD yl3 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLS4 yl5 VDD yl4 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLS5 yl6 VDD yl5 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLS6 yl7 VDD yl6 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLS7 yl8 VDD yl7 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNL_0 yl cbias_lo VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two NMOS units, W/L 1/80: Vgs 0.28 V at fast_hot leaves room for Vx
XMNL_1 yl cbias_lo VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CHARGE SOURCE
* switched between the units and their cascode, where the switch has the full gate drive; two long, narrow
* devices in series leak a few tens of fA at fast_hot
XMPC_0 xc cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; eight PMOS units: Iosc
XMPC_1 xc cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC_2 xc cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC_3 xc cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC_4 xc cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC_5 xc cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC_6 xc cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC_7 xc cbias_hi VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1 zc dirb xc VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, on with dir = 1
XMSC2 yc dirb zc VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, second of the stack
XMPCC_0 ramp vcp yc VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, eight units, drain on C1
XMPCC_1 ramp vcp yc VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPCC_2 ramp vcp yc VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPCC_3 ramp vcp yc VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPCC_4 ramp vcp yc VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPCC_5 ramp vcp yc VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPCC_6 ramp vcp yc VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPCC_7 ramp vcp yc VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DISCHARGE SOURCE
XMNDC_0 ramp vcn yd VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, eight units, drain on C1
XMNDC_1 ramp vcn yd VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNDC_2 ramp vcn yd VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNDC_3 ramp vcn yd VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNDC_4 ramp vcn yd VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNDC_5 ramp vcn yd VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNDC_6 ramp vcn yd VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNDC_7 ramp vcn yd VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSD2 yd dirb zd VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, on with dir = 0
XMSD1 zd dirb xd VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, second of the stack
XMND_0 xd cbias_lo VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight NMOS units: Iosc
XMND_1 xd cbias_lo VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_2 xd cbias_lo VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_3 xd cbias_lo VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_4 xd cbias_lo VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_5 xd cbias_lo VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_6 xd cbias_lo VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_7 xd cbias_lo VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET CLAMP
XMCL1 zr rst VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clamp, on with rst_n = 0
XMCL2 ramp rst zr VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clamp, second of the stack

* TIMING CAPACITOR
* two plates of 62.6 um: 11.78 pF (1.5 fF/um2, 40 aF/um of edge); with the comparator inputs (0.50 and
* 0.23 pF), switch junctions and wire the ramp node carries the 12.5 pF of C1 at tt
XC1A ramp VSS cap_cmim w=62.6u l=62.6u
XC1B ramp VSS cap_cmim w=62.6u l=62.6u

* WIRES
XCW_heldb heldb VSS cparasitic c=1f
XCW_dirb dirb VSS cparasitic c=1f
XCW_rst rst VSS cparasitic c=1f
XCW_sl1 sl1 VSS cparasitic c=1f
XCW_sl3 sl3 VSS cparasitic c=1f
XCW_sh1 sh1 VSS cparasitic c=1f
XCW_sh3 sh3 VSS cparasitic c=1f
XCW_dum dum VSS cparasitic c=1f
XCW_xr xr VSS cparasitic c=1f
XCW_xr1 xr1 VSS cparasitic c=1f
XCW_xr2 xr2 VSS cparasitic c=1f
XCW_vcp vcp VSS cparasitic c=1f
XCW_vcn vcn VSS cparasitic c=1f
XCW_xl xl VSS cparasitic c=1f
XCW_yl yl VSS cparasitic c=1f
XCW_xc xc VSS cparasitic c=1f
XCW_zc zc VSS cparasitic c=1f
XCW_yc yc VSS cparasitic c=1f
XCW_xd xd VSS cparasitic c=1f
XCW_zd zd VSS cparasitic c=1f
XCW_yd yd VSS cparasitic c=1f
XCW_zr zr VSS cparasitic c=1f
XCW_xl1 xl1 VSS cparasitic c=1f
XCW_xl2 xl2 VSS cparasitic c=1f
XCW_xl3 xl3 VSS cparasitic c=1f
XCW_xl4 xl4 VSS cparasitic c=1f
XCW_xl5 xl5 VSS cparasitic c=1f
XCW_xl6 xl6 VSS cparasitic c=1f
XCW_xl7 xl7 VSS cparasitic c=1f
XCW_xl8 xl8 VSS cparasitic c=1f
XCW_yl1 yl1 VSS cparasitic c=1f
XCW_yl2 yl2 VSS cparasitic c=1f
XCW_yl3 yl3 VSS cparasitic c=1f
XCW_yl4 yl4 VSS cparasitic c=1f
XCW_yl5 yl5 VSS cparasitic c=1f
XCW_yl6 yl6 VSS cparasitic c=1f
XCW_yl7 yl7 VSS cparasitic c=1f
XCW_yl8 yl8 VSS cparasitic c=1f
XCW_cbias_hi cbias_hi VSS cparasitic c=5f ; runs to comparator_lo and the hold amplifier's tail
XCW_cbias_lo cbias_lo VSS cparasitic c=5f ; runs to comparator_hi
.ends ramp
