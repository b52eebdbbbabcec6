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
* without body effect they still conduct at slow_cold, where cbias_hi is only 0.57 V.
XMSL1 sl1 held ilive sl1 sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ilive to reference, on with held = 0; own n-well
XMSL2 cbias_hi held sl1 cbias_hi sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second of the stack; own n-well
XMSL3 sl3 heldb ilive sl3 sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ilive to dummy, on with held = 1; own n-well
XMSL4 dum heldb sl3 dum sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second of the stack; own n-well
XMSH1 sh1 heldb iheld sh1 sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; iheld to reference, on with held = 1; own n-well
XMSH2 cbias_hi heldb sh1 cbias_hi sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second of the stack; own n-well
XMSH3 sh3 held iheld sh3 sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; iheld to dummy, on with held = 0; own n-well
XMSH4 dum held sh3 dum sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second of the stack; own n-well
* the dummy carries Iosc/2 of its own at half size, so with ilive near zero in hold it sits at the
* reference voltage and the off paths into cbias_hi see almost no drain-source voltage; with Iosc
* unselected in live mode it sits about 45 mV lower
XMDUM dum dum VDD VDD sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; half unit
XMDB dum cbias_lo VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; Iosc/2

* REFERENCE
* wide-swing cascoded diode: the unit works at Vds = Vx, as in every output, so the copies match it
XMPR xr cbias_hi VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; unit: Vsg 0.44 V at 122 pA slow_cold, so cbias_hi >= 0.56 V
XMPRC cbias_hi vcp xr VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode

* CASCODE BIASES
* Vx, the drain-source voltage of every unit under its cascode, is about 0.1 V. vcn comes from a quarter
* unit on cbias_hi with no cascode, so it rises whenever cbias_hi is low: the biases start from the forced
* reference current alone.
XMPVN vcn cbias_hi VDD VDD sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; Iosc/4
XMNVN vcn vcn VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak diode: vcn = Vgs + Vx of the NMOS outputs
XMNVP vcp vcn VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copies Iosc/4 into the vcp diode
XMPVP vcp vcp VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode: VDD - vcp = Vsg + Vx of the PMOS outputs

* CBIAS_LO
XMPL xl cbias_hi VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; unit
XMPLC cbias_lo vcp xl VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode
XMNLC cbias_lo vcn yl VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode of the NMOS diode
XMNL yl cbias_lo VSS VSS sg13_hv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; unit, 50 um2: 1 mV sigma (delvto 7 mV*um)

* CHARGE SOURCE
* switched between the unit and its cascode, where the switch has the full gate drive; two long, narrow
* devices in series leak a few tens of fA at fast_hot
XMPC xc cbias_hi VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; unit
XMSC1 zc dirb xc VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, on with dir = 1
XMSC2 yc dirb zc VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, second of the stack
XMPCC ramp vcp yc VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, drain on C1

* DISCHARGE SOURCE
XMNDC ramp vcn yd VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, drain on C1
XMSD2 yd dirb zd VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, on with dir = 0
XMSD1 zd dirb xd VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, second of the stack
XMND xd cbias_lo VSS VSS sg13_hv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; unit

* RESET CLAMP
XMCL1 zr rst VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clamp, on with rst_n = 0
XMCL2 ramp rst zr VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clamp, second of the stack

* TIMING CAPACITOR
* two plates of 64.15 um: 12.37 pF (1.5 fF/um2, 40 aF/um of edge); with the comparator inputs, switch
* junctions and wire, about 0.13 pF, the ramp node has the 12.5 pF of C1
XC1A ramp VSS cap_cmim w=64.15u l=64.15u
XC1B ramp VSS cap_cmim w=64.15u l=64.15u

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
XCW_vcp vcp VSS cparasitic c=1f
XCW_vcn vcn VSS cparasitic c=1f
XCW_xl xl VSS cparasitic c=1f
XCW_yl yl VSS cparasitic c=1f
XCW_xc xc VSS cparasitic c=1f
XCW_yc yc VSS cparasitic c=1f
XCW_zc zc VSS cparasitic c=1f
XCW_xd xd VSS cparasitic c=1f
XCW_yd yd VSS cparasitic c=1f
XCW_zd zd VSS cparasitic c=1f
XCW_zr zr VSS cparasitic c=1f
XCW_cbias_hi cbias_hi VSS cparasitic c=5f ; runs to comparator_lo and the guard buffer
XCW_cbias_lo cbias_lo VSS cparasitic c=5f ; runs to comparator_hi and the guard buffer
.ends ramp
