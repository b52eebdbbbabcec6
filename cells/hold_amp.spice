.subckt hold_amp VDD VSS bn bn2 bn1 cbias_hi p1 guard g2 g2in
* HOLD AMPLIFIER: A1 (PROGRAMMING) AND A2 (GUARD) IN ONE
* One pair carries bn2 in every phase with one tail, so nothing capacitively tied to bn2 changes
* its operating point between the end of P1 and hold.
* P1: the second input takes bn, MN2 is a diode, and the program output (i1 - i2) drives current
* into bn1, so bn2 moves at gm*(bn - bn2)/Chold whatever Mc's curve.
* Otherwise: MN2 mirrors MN1, x2 is the output of a five-transistor OTA, the second input takes
* x2, and x2 drives bn1 through XMG while guard. The guard offset then has two contributors
* (the pair and MN1 against MN2) instead of four.
XMT ta cbias_hi VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; two of the ramp's units: 2 Iosc, 294 pA, from M1L in P1 and from M1H in hold
XMTB ta cbias_hi VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; twice Iosc for gm: 64 pF closes within P1 at slow_cold
* hv PMOS pair, W/L = 3. In the follower MP2's drain sits at its gate, so its Vsg must be well above
* 4 UT at ff 70 C (W/L 100 gave 66 mV there and a -3.4 mV guard offset, W/L 10 gave 0.14 V and
* +0.49 mV), while the tail keeps 4 UT below VDD at ss 0 C, 1.0 V (Vsg about 0.45 V at bn2 0.43 V)
XMP1 x1 bn2 ta ta sg13_hv_pmos w=72u l=24u ng=1 as=24.48p ad=24.48p ps=144.68u pd=144.68u ; 1728 um2 a side: 0.15 mV sigma for the pair (delvto 4.5 mV*um)
XMP2 x2 g2in ta ta sg13_hv_pmos w=72u l=24u ng=1 as=24.48p ad=24.48p ps=144.68u pd=144.68u ; pair
XMN1 x1 x1 VSS VSS sg13_hv_nmos w=60u l=135u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u ; W/L 0.44, M0's current density at the 2 Iosc tail: x1 sits near bn2, where x2 sits in hold (W/L 1 left 80 mV between them and -0.2 mV of guard offset at ff 70 C); 8100 um2 for 0.078 mV sigma: at 4050 um2 MN1/MN2 gave most of the guard's 0.26 mV sigma
XMN2 x2 gn2 VSS VSS sg13_hv_nmos w=60u l=135u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u ; diode in P1, MN1's mirror otherwise
XMD2 gn2 p1 x2 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; MN2 as a diode in P1
XMM2 gn2 p1b x1 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; MN2 on MN1's gate otherwise
* second input
XMS1 g2 p1 bn VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bn in P1
XMS2 g2 p1b x2 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; x2 otherwise
* program output into bn1, P1 only: i1 up, i2 down
* Only the small enables touch bn1. The follower's output is 0.5 GOhm, so 1 pA into bn1 is 0.5 mV of
* guard offset: with MQ2's 50 um drain on bn1 its junction put 1.8 pA there at ff 70 C (+0.59 mV,
* hold_offset.sp). Enables long and narrow for little off current.
XMN3 q1 x1 sn3 VSS sg13_hv_nmos w=60u l=135u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u ; i1 to the pull-up mirror, as MN1
XMN3E sn3 p1 VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; off in hold
XMQ1 q1 q1 VDD VDD sg13_hv_pmos w=50u l=50u ng=1 as=17p ad=17p ps=100.68u pd=100.68u ; 2500 um2: 0.13 mV sigma for the pull-up mirror
XMQ2 sq2 q1 VDD VDD sg13_hv_pmos w=50u l=50u ng=1 as=17p ad=17p ps=100.68u pd=100.68u ; pull-up
XMQ2E bn1 p1b sq2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; enable, between MQ2 and bn1
XMN4 sn4 gn2 VSS VSS sg13_hv_nmos w=60u l=135u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u ; pull-down, as MN2
XMN4E bn1 p1 sn4 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; enable, between MN4 and bn1
XMG x2 guard bn1 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; guard: x2 onto bn1 in P4a, P4, P0

* EQUALISING SWITCH BN1 TO BN: TWO HV DEVICES IN SERIES
* hv: 0.12 pA/um off at 70 C (leak_hv_nmos L=1) against tens of pA for lv; narrow and long for less
XME1 bn1 eq me VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on with 0.55 V of drive at 1.0 V
XME2 me eq bn VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stacked: the middle node cuts the leak

* LOCAL LOGIC: EQ = NOR(P1, GUARD), P1B = NOT P1
* hv, as the ramp's control inverters: the lv gates drew 126 pA from VDD in hold at tt, mostly the
* off leakage and gate current of the inverter (hold_offset.sp, hold_vdd_pa); speed is no issue
XLN1 nx p1 VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series pull-up
XLN2 eq guard nx VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series pull-up
XLN3 eq p1 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XLN4 eq guard VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XLI1 p1b p1 VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter
XLI2 p1b p1 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter

* WIRING
XCW_ta ta VSS cparasitic c=5f
XCW_x1 x1 VSS cparasitic c=5f
XCW_x2 x2 VSS cparasitic c=5f
XCW_gn2 gn2 VSS cparasitic c=3f
XCW_g2 g2 VSS cparasitic c=2f
XCW_q1 q1 VSS cparasitic c=3f
XCW_sn3 sn3 VSS cparasitic c=1f
XCW_sn4 sn4 VSS cparasitic c=1f
XCW_sq2 sq2 VSS cparasitic c=1f
XCW_me me VSS cparasitic c=1f
XCW_eq eq VSS cparasitic c=2f
XCW_p1b p1b VSS cparasitic c=3f
XCW_nx nx VSS cparasitic c=0.5f
.ends hold_amp
