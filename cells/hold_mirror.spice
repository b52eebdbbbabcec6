.subckt hold_mirror VDD VSS bn bn2 t5 ilive iheld
* M0: 20 PARALLEL UNITS, DIODE
* unit hv 27u/8u: bn within 3.2 mV of the 20u/1u unit that A0's tail and the start-up copy at every
* corner (0.346 V tt, 0.438 V slow_cold, 0.218 V fast_hot at 1.47 nA a unit); 216 um2 for 0.48 mV
* sigma a unit, so M0 (20) against M1H (10 in series) is 0.19 mV sigma (delvto 7 mV*um). The 18u/4u
* unit (0.31 mV measured) left the offset at bn2 at 1.36 mV at 3 sigma (hold_offset.sp, 30 seeds).
XM0_0 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit, wide for a low bn (headroom of the pair)
XM0_1 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_2 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_3 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_4 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_5 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_6 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_7 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_8 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_9 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_10 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_11 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_12 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_13 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_14 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_15 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_16 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_17 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_18 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM0_19 bn bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit

* M1L: 10 SERIES UNITS FROM BN, 1/200 OF M0
XM1L_0 l1 bn VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1L_1 l2 bn l1 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1L_2 l3 bn l2 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1L_3 l4 bn l3 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1L_4 l5 bn l4 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1L_5 l6 bn l5 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1L_6 l7 bn l6 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1L_7 l8 bn l7 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1L_8 l9 bn l8 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1L_9 dl bn l9 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XMKL ilive t5 dl VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode from the 5/8 tap: holds dl near bn

* M1H: THE SAME FROM THE HELD NODE BN2
XM1H_0 h1 bn2 VSS VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1H_1 h2 bn2 h1 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1H_2 h3 bn2 h2 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1H_3 h4 bn2 h3 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1H_4 h5 bn2 h4 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1H_5 h6 bn2 h5 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1H_6 h7 bn2 h6 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1H_7 h8 bn2 h7 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1H_8 h9 bn2 h8 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XM1H_9 dh bn2 h9 VSS sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; unit
XMKH iheld t5 dh VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, as MKL

* WIRING
XCW_bn bn VSS cparasitic c=30f ; M0 array and the long run to the pair's switch
XCW_dl dl VSS cparasitic c=2f
XCW_dh dh VSS cparasitic c=2f
* nodes inside the M1L and M1H series stacks: shared diffusion and a short metal-1 jump
XCW_l1 l1 VSS cparasitic c=0.5f
XCW_l2 l2 VSS cparasitic c=0.5f
XCW_l3 l3 VSS cparasitic c=0.5f
XCW_l4 l4 VSS cparasitic c=0.5f
XCW_l5 l5 VSS cparasitic c=0.5f
XCW_l6 l6 VSS cparasitic c=0.5f
XCW_l7 l7 VSS cparasitic c=0.5f
XCW_l8 l8 VSS cparasitic c=0.5f
XCW_l9 l9 VSS cparasitic c=0.5f
XCW_h1 h1 VSS cparasitic c=0.5f
XCW_h2 h2 VSS cparasitic c=0.5f
XCW_h3 h3 VSS cparasitic c=0.5f
XCW_h4 h4 VSS cparasitic c=0.5f
XCW_h5 h5 VSS cparasitic c=0.5f
XCW_h6 h6 VSS cparasitic c=0.5f
XCW_h7 h7 VSS cparasitic c=0.5f
XCW_h8 h8 VSS cparasitic c=0.5f
XCW_h9 h9 VSS cparasitic c=0.5f
.ends hold_mirror
