.subckt comparator_hi VDD VSS inp inn ib out

* INPUT STAGE
* ramp on the mirror-output side, so o1 sits near VDD and the second stage is off while the ramp is below t6.
* The pair and mirror are sized for a random offset of about 0.6 mV sigma (pair 0.47, mirror 0.35 with its
* transconductance ratio of 0.78); the mirror stays small enough that its gate follows the tail boost.
XMT tail ib VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NMOS unit of cbias_lo: idle tail Iosc/8
XM1 g inn tail VSS sg13_hv_nmos w=4u l=110u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pair, 440 um2: 0.33 mV sigma per device (delvto 7 mV*um)
XM2 o1 inp tail VSS sg13_hv_nmos w=4u l=110u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pair, narrow for a small o1 and a low inversion level
XM3 g g VDD VDD sg13_hv_pmos w=2u l=100u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror, 200 um2: 0.32 mV sigma per device
XM4 o1 g VDD VDD sg13_hv_pmos w=2u l=100u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror output

* CLAMP ON O1
* XMCL holds o1 two diode drops (XMS1, XMS2) plus one Vsg below VDD while the mirror has excess current, so
* o1 rests short of the trip of XM5 instead of at VDD. The four devices are equal, so the trip falls where the
* excess is Ist^2/IL (about 2 pA, 0.1 mV of input) at every corner; at the idle tail the rest point is a factor
* 8 in current below the trip.
XMS1 s1 s1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to XM5
XMS2 vg vg s1 s1 sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to XM5, own n-well
XMST vg ib VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Ist = Iosc/8
XMCL VSS vg o1 o1 sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to XM5, own n-well; carries the idle excess

* APPROACH SENSE
* a small pair on the same inputs whose ramp-side current rises as the ramp nears t6; it only sets the tail
* boost, so its offset does not reach the threshold
XMTS ts ib VSS VSS sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sense tail Iosc/8
XM1S VDD inn ts VSS sg13_hv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small: offset only shifts the boost
XM2S rs inp ts VSS sg13_hv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XM1S
XM4S rs rs VDD VDD sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sense load
XMRB na rs VDD VDD sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copy of the sense current

* BOOST CHAIN
* three short mirrors multiply the sense current by 128 into the main tail, about 1.2 nA at the crossing. Short
* channels on purpose: their drain-induced gain at the smallest currents gives a soft onset, and a sharp onset
* (long channels, or a bleed on na) stepped the tail faster than the mirror gate could follow and tripped the
* comparator 35 to 50 mV early.
XMNA na na VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode
XMNB pb na VSS VSS sg13_hv_nmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; x8
XMPB pb pb VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode
XMPC nc pb VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x8
XMNC nc nc VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode
XMB tail nc VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; x2 into the tail

* BOOST HOLD-OFF
* Once out has gone high, hk holds the boost chain off for about 25 ms, so the boost does not run again while
* the ramp turns back through t6: half the boost charge of a period is saved.
XMK1 hk p1 VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; charges hk while out is high
XMK2 hk ib VSS VSS sg13_hv_nmos w=1u l=320u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; quarter unit: slow discharge of hk
XCK hk VSS cap_cmim w=8u l=8u ; 0.1 pF
XMK3 na hk VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; shorts the chain input

* SECOND STAGE AND OUTPUT
* IL is eight times Ist but flows only while out is high; a narrow device keeps its drain's swing off cbias_lo
XM5 o2 o1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate on o1
XML o2 ib VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; IL, about Iosc
XMN1 p1 o2 VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long: small crowbar on the slow o2 edges
XMP1 p1 o2 VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, as XMN1
XMN2 out p1 VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; output buffer
XMP2 out p1 VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; output buffer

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
XCW_hk hk VSS cparasitic c=1f
.ends comparator_hi
