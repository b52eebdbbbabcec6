.subckt vddl_reg VDD VSS tl VDDL

* TAIL BIAS FROM GATE TUNNELLING
* the reference is the gate current of an lv PMOS with VDD on its channel: it moves only 3x
* over corners, where an off-leak tail moved 300x and starved the amplifier at ss 0 C
XMRT VDD r VDD VDD sg13_lv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tunnelling, gate r, channel and n-well on VDD: 0.6 um2 at Vox 0.9 gives 16 pA at tt, 5 pA at ss 0 C (tunnel.csv)
XMRD r r VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode, Vgs 0.27 keeps Vox near VDD - 0.3
XMT s r VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail 2x: ~35 pA at tt

* ERROR AMPLIFIER, HV INPUTS
* tl sees hv gates and nothing else. The tap side has ten units against one on the VDDL side, so the
* loop settles with VDDL = tl + nUT ln 10 (64 mV at 0 C to 94 mV at 70 C): tap 3 (3/8 VDD) alone leaves
* 0.375 V at slow_cold, where the refresh catch needs 500 ns (sequencer_pulse.sp)
XMI1 o VDDL s VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, VDDL side, one unit; weak inversion at the full tail (gmid_hv_nmos L=2)
XMI2A dm tl s VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, tap side, ten units like XMI1
XMI2B dm tl s VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; see XMI2A
XMI2C dm tl s VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; see XMI2A
XMI2D dm tl s VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; see XMI2A
XMI2E dm tl s VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; see XMI2A
XMI2F dm tl s VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; see XMI2A
XMI2G dm tl s VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; see XMI2A
XMI2H dm tl s VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; see XMI2A
XMI2I dm tl s VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; see XMI2A
XMI2J dm tl s VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; see XMI2A
* n-well of the mirror tied to VDD
XMP3 dm dm VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror diode, hv for fA leak
XMP4 o dm VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror output, o reaches VDD - 0.1 V

* COMPENSATION
* o is split about 2.2:1 between VDD and VSS, so a VDD ramp lifts it near its working point
* (3/8 VDD plus the follower's Vgs: 0.56 VDD at fast_hot, 0.72 VDD at slow_cold) and VDDL rises
* with VDD instead of waiting for the tail, which is only ~1 pA at ss 0 C. The follower cannot
* pull VDDL down, so the split sits at the slow end: an overshoot at slow_cold would take
* seconds to leak away through the sequencer's 35 pA.
XCT o VDD cap_cmim w=15.5u l=15.5u ; 0.36 pF, dominant pole with XCB: UGB 5x below gm(XMF)/C(VDDL) at every corner
XCB o VSS cap_cmim w=10.3u l=10.3u ; 0.16 pF

* FOLLOWER
XMF VDD o VDDL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; lv: the hv Vgs would not fit under 1.0 V; 0.3 uA at Vgs 0.5 for the 0.22 uA fast_hot load

* RESERVOIR
* a clock edge of the sequencer takes about 0.1 pC: 10 mV on 11 pF
XCR1 VDDL VSS cap_cmim w=60u l=60u ; 5.4 pF
XCR2 VDDL VSS cap_cmim w=60u l=60u ; 5.4 pF

* WIRES
XCW_s s VSS cparasitic c=4f ; across the eleven input units
XCW_r r VSS cparasitic c=1f
XCW_dm dm VSS cparasitic c=4f ; across the ten tap-side units
XCW_o o VSS cparasitic c=3f
.ends vddl_reg
