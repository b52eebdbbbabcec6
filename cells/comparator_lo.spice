.subckt comparator_lo VDD VSS inp inn ib out

* INPUT STAGE
* out is high while the ramp is below t2; the ramp is on the mirror-output side, so o1 sits near VSS and the
* second stage is off while the ramp is above t2. The pair's n-wells are on VDD, not on the tail: with the wells
* on the tail, the t2 side's gate capacitance (channel and well) rode on the tail, so the tail's rise under the
* boost carried the tap with it, 76 to 79 mV before the trip at ss 0 C, more than the divider's picoamps can
* hold (comparator_taps.sp); on VDD that capacitance holds the tap instead.
XMT_0 tail ib VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two PMOS units of cbias_hi: idle tail Iosc/4, so the mirror gate follows the boost (one unit tripped 6 ms early at ss 0 C 1.32 V)
XMT_1 tail ib VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1 g inn tail VDD sg13_hv_pmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; pair, 120 um2: 0.41 mV sigma per device (delvto 4.5 mV*um); well on VDD so the tail's step does not reach t2
XM2 o1 inp tail VDD sg13_hv_pmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; pair, well on VDD as XM1 so the body effect matches
XM3 g g VSS VSS sg13_hv_nmos w=2u l=120u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror, 240 um2: 0.45 mV sigma per device (delvto 7 mV*um)
XM4 o1 g VSS VSS sg13_hv_nmos w=2u l=120u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror output

* CLAMP ON O1
* XMCL holds o1 two diode drops (XMS1, XMS2) minus one Vgs above VSS while the mirror has excess current, so o1
* rests just below the trip of XM5; with equal devices the trip falls where the excess is Ist^2/IL at every
* corner; at the idle tail the rest point is a factor 9 in current below the trip. XMS2 and XMCL sit on the
* substrate with their sources near 0.45 V, so their body effects match.
XMS1 s1 s1 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal to XM5
XMS2 vg vg s1 VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal to XM5
XMST vg ib VDD VDD sg13_hv_pmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; Ist = Iosc/6
XMCL VDD vg o1 VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal to XM5; carries the idle excess

* APPROACH SENSE
* a small pair on the same inputs whose ramp-side current rises as the ramp nears t2; it only sets the tail boost
XMTS ts ib VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sense tail Iosc/8
XM1S VSS inn ts ts sg13_hv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small: offset only shifts the boost
XM2S rs inp ts ts sg13_hv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XM1S
XM4S rs rs VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sense load
XMRB pa rs VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copy of the sense current

* BOOST CHAIN
* three short mirrors multiply the sense current by 128 into the main tail, as in comparator_hi
XMPA pa pa VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode
XMPB nb pa VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x8
XMNB nb nb VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode
XMNC pc nb VSS VSS sg13_hv_nmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; x8
XMPC pc pc VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode
XMB tail pc VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; x2 into the tail

* BOOST HOLD-OFF
* once out has gone high, hk holds the boost chain off for about 25 ms, as in comparator_hi
XMK1 hk p1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls hk low while out is high
XMK2 hk ib VDD VDD sg13_hv_pmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; quarter unit: slow recovery of hk
XCK hk VSS cap_cmim w=8u l=8u ; 0.1 pF
XMK3 pa hk VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; shorts the chain input

* SECOND STAGE AND OUTPUT
* IL flows only while out is high. Its device is kept narrow (4 um), so the swing of its drain moves cbias_hi,
* and with it the hold amplifier's tail, little.
XM5 o2 o1 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small gate on o1
XML o2 ib VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; IL, about Iosc
XMN1 p1 o2 VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long: small crowbar on the slow o2 edges
XMP1 p1 o2 VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, as XMN1
XMN2 p2 p1 VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; buffer
XMP2 p2 p1 VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; buffer
XMN3 out p2 VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; output buffer
XMP3 out p2 VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; output buffer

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
XCW_hk hk VSS cparasitic c=1f
.ends comparator_lo
