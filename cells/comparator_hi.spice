.subckt comparator_hi VDD VSS inp inn ib out

* INPUT STAGE
* ramp on the mirror-output side, so o1 sits near VDD and the second stage is off while the ramp is below t6
XMT tail ib VSS VSS sg13_hv_nmos w=1.25u l=10u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; quarter of the cbias_lo unit: 37 pA idle tail
XM1 g inn tail VSS sg13_hv_nmos w=1.5u l=20u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair, 30 um2: 1.3 mV sigma per device (delvto 7 mV*um), 40 fF on the ramp
XM2 o1 inp tail VSS sg13_hv_nmos w=1.5u l=20u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair, narrow to keep o1 small
XM3 g g VDD VDD sg13_hv_pmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror, 80 um2: 0.5 mV sigma per device (delvto 4.5 mV*um)
XM4 o1 g VDD VDD sg13_hv_pmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror output

* CLAMP ON O1
* XMCL holds o1 two diode drops (XMS1, XMS2) plus one Vsg below VDD while the mirror has excess current,
* so o1 rests a few tens of mV above the trip of XM5 instead of at VDD. The four devices are equal, so the trip
* falls where the excess is Ist^2/IL, a few pA, at every corner. The wells of XMS2 and XMCL are tied to their sources.
XMS1 s1 s1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to XM5
XMS2 vg vg s1 s1 sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to XM5, own n-well
XMST vg ib VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Ist = Iosc/5
XMCL VSS vg o1 o1 sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to XM5, own n-well; carries the idle tail

* APPROACH SENSE
* a small pair on the same inputs whose ramp-side current rises as the ramp nears t6; it only sets the tail boost,
* so its offset does not reach the threshold
XMTS ts ib VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Iosc/5
XM1S VDD inn ts VSS sg13_hv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small: offset only shifts the boost
XM2S rs inp ts VSS sg13_hv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XM1S
XM4S rs rs VDD VDD sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sense load
XMRB na rs VDD VDD sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copy of the sense current

* BOOST CHAIN
* three short mirrors multiply the sense current by about 100 into the main tail; short and small so the chain
* follows within microseconds; zero current while the ramp is far from t6
XMNA na na VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode
XMNB pb na VSS VSS sg13_hv_nmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; x8
XMPB pb pb VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode
XMPC nc pb VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x8
XMNC nc nc VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode
XMB tail nc VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; x2 into the tail: about 1.5 nA at the crossing

* SECOND STAGE AND OUTPUT
XM5 o2 o1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate on o1
XML o2 ib VSS VSS sg13_hv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; unit: IL = Iosc; no current while XM5 is off
XMN1 p1 o2 VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long: small crowbar on the slow o2 edges
XMP1 p1 o2 VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, as XMN1
XMN2 out p1 VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; output buffer
XMP2 out p1 VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; output buffer

* WIRES
XCW_tail tail VSS cparasitic c=1f
XCW_g g VSS cparasitic c=1f
XCW_o1 o1 VSS cparasitic c=1f
XCW_o2 o2 VSS cparasitic c=1f
XCW_p1 p1 VSS cparasitic c=1f
XCW_s1 s1 VSS cparasitic c=1f
XCW_vg vg VSS cparasitic c=1f
XCW_ts ts VSS cparasitic c=1f
XCW_rs rs VSS cparasitic c=1f
XCW_na na VSS cparasitic c=1f
XCW_pb pb VSS cparasitic c=1f
XCW_nc nc VSS cparasitic c=1f
.ends comparator_hi
