.subckt comparator_lo VDD VSS inp inn ib out

* INPUT STAGE
* out is high while the ramp is below t2; the ramp is on the mirror-output side, so o1 sits near VSS and the
* second stage is off while the ramp is above t2. n-wells of the pairs tied to their common sources.
XMT tail ib VDD VDD sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; quarter of the cbias_hi unit: 37 pA idle tail
XM1 g inn tail tail sg13_hv_pmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pair, 24 um2: 0.9 mV sigma per device (delvto 4.5 mV*um), 30 fF on the ramp
XM2 o1 inp tail tail sg13_hv_pmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pair; W/L 1/6 leaves 0.12 V on XMT at 1 nA, slow_cold
XM3 g g VSS VSS sg13_hv_nmos w=2u l=80u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror, 160 um2: 0.55 mV sigma per device (delvto 7 mV*um)
XM4 o1 g VSS VSS sg13_hv_nmos w=2u l=80u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror output, narrow to keep o1 small

* CLAMP ON O1
* XMCL holds o1 two diode drops (XMS1, XMS2) minus one Vgs above VSS while the mirror has excess current, so o1
* rests just below the trip of XM5; with equal devices the trip falls where the excess is Ist^2/IL at every corner.
* XMS2 and XMCL sit on the substrate with their sources near 0.45 V, so their body effects match.
XMS1 s1 s1 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal to XM5
XMS2 vg vg s1 VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal to XM5
XMST vg ib VDD VDD sg13_hv_pmos w=7u l=4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; Ist = 0.22 Iosc
XMCL VDD vg o1 VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal to XM5; carries the idle tail

* APPROACH SENSE
* a small pair on the same inputs whose ramp-side current rises as the ramp nears t2; it only sets the tail boost
XMTS ts ib VDD VDD sg13_hv_pmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; Iosc/11
XM1S VSS inn ts ts sg13_hv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small: offset only shifts the boost
XM2S rs inp ts ts sg13_hv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XM1S
XM4S rs rs VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sense load
XMRB pa rs VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copy of the sense current

* BOOST CHAIN
* three short mirrors multiply the sense current into the main tail; zero current while the ramp is far from t2
XMPA pa pa VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode
XMPB nb pa VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x8
XMNB nb nb VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode
XMNC pc nb VSS VSS sg13_hv_nmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; x8
XMPC pc pc VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode
XMB tail pc VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; x2 into the tail: about 1.5 nA at the crossing

* SECOND STAGE AND OUTPUT
XM5 o2 o1 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small gate on o1
XML o2 ib VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; unit: IL = Iosc; no current while XM5 is off
XMN1 p1 o2 VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long: small crowbar on the slow o2 edges
XMP1 p1 o2 VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, as XMN1
XMN2 p2 p1 VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; buffer
XMP2 p2 p1 VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; buffer
XMN3 out p2 VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; output buffer
XMP3 out p2 VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; output buffer

* WIRES
XCW_tail tail VSS cparasitic c=1f
XCW_g g VSS cparasitic c=1f
XCW_o1 o1 VSS cparasitic c=1f
XCW_o2 o2 VSS cparasitic c=1f
XCW_p1 p1 VSS cparasitic c=1f
XCW_p2 p2 VSS cparasitic c=1f
XCW_s1 s1 VSS cparasitic c=1f
XCW_vg vg VSS cparasitic c=1f
XCW_ts ts VSS cparasitic c=1f
XCW_rs rs VSS cparasitic c=1f
XCW_pa pa VSS cparasitic c=1f
XCW_nb nb VSS cparasitic c=1f
XCW_pc pc VSS cparasitic c=1f
.ends comparator_lo
