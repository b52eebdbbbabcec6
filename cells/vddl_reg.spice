.subckt vddl_reg VDD VSS tl VDDL

* TAIL BIAS FROM GATE TUNNELLING
* the reference is the gate current of an lv PMOS with VDD on its channel: it moves only 3x
* over corners, where an off-leak tail moved 300x and starved the amplifier at ss 0 C
XMRT VDD r VDD VDD sg13_lv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tunnelling, gate r, channel and n-well on VDD: 0.6 um2 at Vox 0.9 gives 16 pA at tt, 5 pA at ss 0 C (tunnel.csv)
XMRD r r VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode, Vgs 0.27 keeps Vox near VDD - 0.3
XMT s r VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail 2x: ~35 pA at tt

* ERROR AMPLIFIER, HV INPUTS
* tl sees one hv gate and nothing else
XMI1 o VDDL s VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input, VDDL side; 5 pA/um at Vgs 0.24 (gmid_hv_nmos L=2), leaves 0.2 V for the tail at ss 0 C
XMI2 dm tl s VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input, tap side, matched to XMI1
* n-well of the mirror tied to VDD
XMP3 dm dm VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror diode, hv for fA leak
XMP4 o dm VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror output, o reaches VDD - 0.1 V

* COMPENSATION
* o is split about 4:1 between VDD and VSS, so a VDD ramp lifts it near its working point
* (0.5 VDD plus the follower's Vgs, 0.73 to 0.8 VDD) and VDDL rises with VDD instead of
* waiting for the tail, which is only ~1 pA at ss 0 C
XCT o VDD cap_cmim w=16.5u l=16.5u ; 0.41 pF, dominant pole with XCB: UGB 5x below gm(XMF)/C(VDDL) at every corner
XCB o VSS cap_cmim w=8.5u l=8.5u ; 0.11 pF

* FOLLOWER
XMF VDD o VDDL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; lv: the hv Vgs would not fit under 1.0 V; 0.3 uA at Vgs 0.5 for the 0.22 uA fast_hot load

* RESERVOIR
* a clock edge of the sequencer takes about 0.1 pC: 10 mV on 11 pF
XCR1 VDDL VSS cap_cmim w=60u l=60u ; 5.4 pF
XCR2 VDDL VSS cap_cmim w=60u l=60u ; 5.4 pF

* WIRES
XCW_s s VSS cparasitic c=2f
XCW_r r VSS cparasitic c=1f
XCW_dm dm VSS cparasitic c=2f
XCW_o o VSS cparasitic c=3f
.ends vddl_reg
