.subckt hold_core VDD VSS bn t5 cbias_hi ilive iheld p1 guard
* M0: 20 PARALLEL UNITS, DIODE
* unit hv 20u/1u: 1.47 nA at bn 0.346 V, 27 C; 0.438 V at ss 0 C; 0.218 V at ff 70 C (gmid_hv_nmos L=1, unit run)
XM0_0 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit, wide for a low bn (headroom of A1, A2)
XM0_1 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_2 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_3 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_4 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_5 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_6 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_7 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_8 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_9 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_10 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_11 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_12 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_13 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_14 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_15 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_16 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_17 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_18 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM0_19 bn bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit

* M1L: 10 SERIES UNITS FROM BN, 1/200 OF M0
XM1L_0 l1 bn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1L_1 l2 bn l1 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1L_2 l3 bn l2 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1L_3 l4 bn l3 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1L_4 l5 bn l4 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1L_5 l6 bn l5 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1L_6 l7 bn l6 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1L_7 l8 bn l7 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1L_8 l9 bn l8 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1L_9 dl bn l9 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XMKL ilive t5 dl VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode from the 5/8 tap: holds dl near bn

* M1H: THE SAME FROM THE HELD NODE BN2
XM1H_0 h1 bn2 VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1H_1 h2 bn2 h1 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1H_2 h3 bn2 h2 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1H_3 h4 bn2 h3 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1H_4 h5 bn2 h4 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1H_5 h6 bn2 h5 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1H_6 h7 bn2 h6 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1H_7 h8 bn2 h7 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1H_8 h9 bn2 h8 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XM1H_9 dh bn2 h9 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; unit
XMKH iheld t5 dh VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, as MKL

* HOLD NODE BN2: CHOLD AND THE TUNNELLING ELEMENT MC
* Only Mc's gate, hv gates and Chold's top plate touch bn2.
XCH0 bn2 VSS cap_cmim w=58u l=58u ; 5.05 pF; 20.2 pF in all sets programming time against droop (tunnel.csv)
XCH1 bn2 VSS cap_cmim w=58u l=58u ; 5.05 pF
XCH2 bn2 VSS cap_cmim w=58u l=58u ; 5.05 pF
XCH3 bn2 VSS cap_cmim w=58u l=58u ; 5.05 pF
XMC bn1 bn2 bn1 bn1 sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; well, source and drain on bn1. 10 um2: 9.3e-13 A/um2 at 0.56 V, ss 0 C charges 20 pF by 0.45 V in 0.4 s; long and narrow to cut the edge share of the low-voltage leak (tunnel.csv)

* HOLD AMPLIFIER: A1 (PROGRAMMING) AND A2 (GUARD) IN ONE
* One pair carries bn2 in every phase, biased by a copy of the oscillator current, so nothing
* capacitively tied to bn2 changes its operating point between the end of P1 and hold.
* P1: the second input takes bn and the program output (i1 - i2) drives current into bn1,
* so bn2 moves at gm*(bn - bn2)/Chold whatever Mc's curve. Otherwise the second input takes
* the buffer output ao (i2 - i1): ao follows bn2 and drives bn1 through XMG while guard.
XMT ta cbias_hi VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; the ramp's unit: Iosc, 147 pA, from M1L in P1 and from M1H in hold; gm 2.2 nS
* hv PMOS pair, W/L = 100: Vsg 0.39 V at 0.73 nA, ss 0 C (unit run), lower at 73 pA; ta keeps 0.2 V below VDD
XMP1 x1 bn2 ta ta sg13_hv_pmos w=200u l=2u ng=1 as=68p ad=68p ps=400.7u pd=400.7u ; 400 um2 a side: 0.95 mV 3-sigma offset (delvto 4.5 mV*um)
XMP2 x2 g2 ta ta sg13_hv_pmos w=200u l=2u ng=1 as=68p ad=68p ps=400.7u pd=400.7u ; pair
XMN1 x1 x1 VSS VSS sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; W/L 1 hv: x1, x2 sit near bn as the outputs do; 400 um2 for 0.35 mV
XMN2 x2 x2 VSS VSS sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; mirror
* second input
XMS1 g2 p1 bn VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bn in P1
XMS2 g2 p1b ao VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ao otherwise
* program output into bn1, P1 only: i1 up, i2 down
XMN3 q1 x1 sn3 VSS sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; i1 to the pull-up mirror
XMN3E sn3 p1 VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; off in hold
XMQ1 q1 q1 VDD VDD sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; long against the Vds offset
XMQ2 bn1 q1 sq2 VDD sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; pull-up
XMQ2E sq2 p1b VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; stacked enable: < 0.1 pA into bn1 when off
XMN4 bn1 x2 sn4 VSS sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; pull-down
XMN4E sn4 p1 VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; stacked enable
* buffer output ao, always on: i2 up, i1 down
XMN5 q2 x2 VSS VSS sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; i2 to the pull-up mirror
XMQ3 q2 q2 VDD VDD sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; mirror
XMQ4 ao q2 VDD VDD sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; pull-up
XMN6 ao x1 VSS VSS sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; pull-down
XMG ao guard bn1 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; guard: ao onto bn1 in P4a, P4, P0

* EQUALISING SWITCH BN1 TO BN: TWO HV DEVICES IN SERIES
* hv: 0.12 pA/um off at 70 C (leak_hv_nmos L=1) against tens of pA for lv, so bn1 sees < 1 pA in hold
XME1 bn1 eq me VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on with 0.55 V of drive at 1.0 V
XME2 me eq bn VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked: the middle node cuts the leak

* LOCAL LOGIC: EQ = NOR(P1, GUARD), P1B = NOT P1
XLN1 nx p1 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; long: low leakage, speed is no issue
XLN2 eq guard nx VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; series pull-up
XLN3 eq p1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; parallel pull-down
XLN4 eq guard VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; parallel pull-down
XLI1 p1b p1 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; inverter
XLI2 p1b p1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; inverter

* WIRING
XCW_bn bn VSS cparasitic c=20f ; M0 array and the long run to A1 and MB1
XCW_bn2 bn2 VSS cparasitic c=10f
XCW_bn1 bn1 VSS cparasitic c=5f
XCW_dl dl VSS cparasitic c=2f
XCW_dh dh VSS cparasitic c=2f
XCW_ta ta VSS cparasitic c=3f
XCW_x1 x1 VSS cparasitic c=3f
XCW_x2 x2 VSS cparasitic c=3f
XCW_g2 g2 VSS cparasitic c=2f
XCW_q1 q1 VSS cparasitic c=2f
XCW_q2 q2 VSS cparasitic c=2f
XCW_ao ao VSS cparasitic c=3f
XCW_sn3 sn3 VSS cparasitic c=1f
XCW_sn4 sn4 VSS cparasitic c=1f
XCW_sq2 sq2 VSS cparasitic c=1f
XCW_me me VSS cparasitic c=1f
XCW_eq eq VSS cparasitic c=2f
XCW_p1b p1b VSS cparasitic c=2f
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
XCW_nx nx VSS cparasitic c=0.5f
.ends hold_core
