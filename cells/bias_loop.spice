.subckt bias_loop VDD VSS en t7 bn trim4 trim3 trim2 trim1 trim0
* A0 drives Mf's gate fg across a cell boundary, so that a stability bench can break the loop there
xamp VDD VSS en t7 n1 bn fg bias_amp
xsrc VDD VSS fg n1 bn trim4 trim3 trim2 trim1 trim0 bias_source
XCW_n1 n1 VSS cparasitic c=5f
.ends bias_loop

.subckt bias_amp VDD VSS en t7 n1 bn fg
* A0: HOLDS N1 AT T7
* hv inputs: no tunnelling into the divider tap; 1.45 nA a side at 1.5e-10 A/um, Vgs 0.37 V at 27 C (gmid_hv_nmos L=1)
XMA1 da t7 tail VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; 10 um2 x 2 for 1.6 mV sigma
XMA2 fg n1 tail VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; n1 on the output side: n1 up, fg down
XMA3 da da VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Vsg 0.25 V at 1.45 nA (gmid_lv_pmos L=2), leaves 0.3 V over MA1 at 1.0 V
XMA4 fg da VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
XMA5 tail bn VSS VSS sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.7u pd=80.7u ; Iref/10 from M0 (20 x 20u)

XMOFF fg en VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; en low: Mf off, R1 carries only Mf's leakage

* START-UP: PULLS FG LOW WHILE BN IS LOW AND EN IS HIGH
* sx is pulled up by a twin of the divider's top unit (the divider current: 3 pA at ss 0 C to 1 nA
* at ff 70 C, and about 3 nA with its drain low) and pulled down by the current of four M0 units (Iref/5, 5.6 nA
* at code 31 and fast_hot once the loop runs), so the pull-down wins at every corner and code with
* bn well below its final value. sx already sits high in hold.
XMSU sx t7 VDD VDD sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; divider unit's twin
XMSD sx bn VSS VSS sg13_hv_nmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; four M0 units of current at half the width, two fingers round one drain, to keep sx light; two units left sx at 0.47 V, half on, at code 31 and fast_hot
XMSK fg sx sk VSS sg13_hv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gentle pull on fg until bn rises: tens of nA, no current spike through Mf
XMSE sk en VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no start-up pull while disabled

* WIRING
XCW_fg fg VSS cparasitic c=3f
XCW_da da VSS cparasitic c=2f
XCW_tail tail VSS cparasitic c=2f
XCW_sx sx VSS cparasitic c=2f
XCW_sk sk VSS cparasitic c=1f
.ends bias_amp

.subckt bias_source VDD VSS fg n1 bn trim4 trim3 trim2 trim1 trim0
* TRIM STRING AT THE VDD END
* unit Ru: rppd 0.5u x 180u and rhigh 0.5u x 1.9u in series, 98.04/98.02/98.13 kOhm at 0/27/70 C
* (typ, resistor_unit.sp). The rhigh share (8% with contacts) cancels rppd's +174 ppm/K against
* rhigh's -2240 ppm/K (resistors.csv). A group of n units is one rppd and one rhigh of n unit
* lengths: its four contacts (0.46 kOhm) make the step from code 15 to 16 0.04% of R(16) short.
* R(k) = R0 + k*Ru with R0 = 36 Ru: R(16) = 5.10 MOhm.
XRP4 VDD g4 VSS rppd w=0.5u l=2880u b=0 ; 16 units
XRH4 g4 s4 VSS rhigh w=0.5u l=30.4u b=0 ; 16 units' TC share
XMS4 s4 trim4 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; 1.4 kOhm on at ss 0 C; off, 67 pA at ff 70 C and 50 mV: 0.75 GOhm across the group
XRP3 s4 g3 VSS rppd w=0.5u l=1440u b=0 ; 8 units
XRH3 g3 s3 VSS rhigh w=0.5u l=15.2u b=0 ; 8 units
XMS3 s3 trim3 s4 VDD sg13_hv_pmos w=20u l=0.4u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; as XMS4
XRP2 s3 g2 VSS rppd w=0.5u l=720u b=0 ; 4 units
XRH2 g2 s2 VSS rhigh w=0.5u l=7.6u b=0 ; 4 units
XMS2 s2 trim2 s3 VDD sg13_hv_pmos w=20u l=0.4u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; as XMS4
XRP1 s2 g1 VSS rppd w=0.5u l=360u b=0 ; 2 units
XRH1 g1 s1 VSS rhigh w=0.5u l=3.8u b=0 ; 2 units
XMS1 s1 trim1 s2 VDD sg13_hv_pmos w=20u l=0.4u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; as XMS4
XRP0 s1 g0 VSS rppd w=0.5u l=180u b=0 ; 1 unit, 90 um2
XRH0 g0 s0 VSS rhigh w=0.5u l=1.9u b=0 ; 1 unit
XMS0 s0 trim0 s1 VDD sg13_hv_pmos w=20u l=0.4u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; as XMS4

* R0 = 36 UNITS IN SIX SEGMENTS
XRQP0 s0 q0 VSS rppd w=0.5u l=1080u b=0 ; 6 units
XRQH0 q0 r1 VSS rhigh w=0.5u l=11.4u b=0 ; 6 units
XRQP1 r1 q1 VSS rppd w=0.5u l=1080u b=0 ; 6 units
XRQH1 q1 r2 VSS rhigh w=0.5u l=11.4u b=0 ; 6 units
XRQP2 r2 q2 VSS rppd w=0.5u l=1080u b=0 ; 6 units
XRQH2 q2 r3 VSS rhigh w=0.5u l=11.4u b=0 ; 6 units
XRQP3 r3 q3 VSS rppd w=0.5u l=1080u b=0 ; 6 units
XRQH3 q3 r4 VSS rhigh w=0.5u l=11.4u b=0 ; 6 units
XRQP4 r4 q4 VSS rppd w=0.5u l=1080u b=0 ; 6 units
XRQH4 q4 r5 VSS rhigh w=0.5u l=11.4u b=0 ; 6 units
XRQP5 r5 q5 VSS rppd w=0.5u l=1080u b=0 ; 6 units
XRQH5 q5 n1 VSS rhigh w=0.5u l=11.4u b=0 ; 6 units

* FOLLOWER MF: N1 TO BN
* lv: Vsg 0.26 V at 2.5 nA/um, 0 C (gmid_lv_pmos L=1), so fg stays above A0's floor (tail + 0.1 V) at 1.0 V
XMF bn fg n1 n1 sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; own well on n1

* WIRING
XCW_s0 s0 VSS cparasitic c=3f
XCW_s1 s1 VSS cparasitic c=3f
XCW_s2 s2 VSS cparasitic c=3f
XCW_s3 s3 VSS cparasitic c=3f
XCW_s4 s4 VSS cparasitic c=3f
* string nodes between rppd and rhigh segments: short straps over the resistor field
XCW_g0 g0 VSS cparasitic c=1f
XCW_g1 g1 VSS cparasitic c=1f
XCW_g2 g2 VSS cparasitic c=1f
XCW_g3 g3 VSS cparasitic c=1f
XCW_g4 g4 VSS cparasitic c=1f
XCW_q0 q0 VSS cparasitic c=1f
XCW_q1 q1 VSS cparasitic c=1f
XCW_q2 q2 VSS cparasitic c=1f
XCW_q3 q3 VSS cparasitic c=1f
XCW_q4 q4 VSS cparasitic c=1f
XCW_q5 q5 VSS cparasitic c=1f
XCW_r1 r1 VSS cparasitic c=1f
XCW_r2 r2 VSS cparasitic c=1f
XCW_r3 r3 VSS cparasitic c=1f
XCW_r4 r4 VSS cparasitic c=1f
XCW_r5 r5 VSS cparasitic c=1f
.ends bias_source
