.subckt por VDD VSS VDDL EN rst_n

* REFERENCE
* the gate current of an lv PMOS with its channel and n-well on VDD moves only ~10x over
* corners and ~25x from VDD 1.2 V down to 0.6 V; an off-leak reference moved 300x over corners
XMR VDD q VDD VDD sg13_lv_pmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tunnelling, 0.3 um2 at Vox 0.95: ~10 pA at tt, ~1 pA at ss 0 C (tunnel.csv)
XMQ q q VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode, q ~0.25 V keeps Vox near VDD
XMS m q VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror 1:1
* n-wells of all hv PMOS tied to VDD
XMPD m m VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode
XMPO d m VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pull-up source into d, 2x: lifts d past the decision in ~10 ms at ss 0 C

* VDDL DETECTOR
* d falls once the hv NMOS on VDDL sinks more than the reference
XMD d VDDL VSS VSS sg13_hv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 5x the width of a release at 0.43 V ss 0 C: nUT ln 5 = 50 to 65 mV lower, under the 0.445 V that VDDL reaches at slow_cold (gmid_hv_nmos L=5)
* d follows a fast VDD ramp through this cap while the pA pull-up cannot
XCD d VDD cap_cmim w=7u l=7u ; 73 fF against ~5 fF to VSS

* HYSTERESIS
* the pull-up doubles while VDDL is invalid: VDDL must rise ~nUT ln 2 = 25 mV higher to release;
* the detector's lag on a falling VDDL adds to this
XMH1 d valid h VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, off once valid
XMH2 h m VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1x XMPO

* DECISION
* lv pull-down: trips near d = 0.3 V, so the pA pull-up needs to lift d only that far to assert
* reset; an hv NMOS here needed d above 0.5 V at ss 0 C. Minimum gate area, because its gate
* current loads d
XMV1P valid d VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak up
XMV1A valid d v1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; stacked pair, ~2 pA off leak at tt, ~4 pA gate current with d high
XMV1B v1 d VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; see XMV1A

* ENABLE GATE AND DRIVER
* rst_n = valid and EN; the nand output is held at VDD while either input is low
XMNP1 w valid VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nand
XMNP2 w EN VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nand
XMNN1 w valid g1 VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nand series
XMNN2 g1 EN VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nand series
XCN w VDD cap_cmim w=7u l=7u ; w follows a fast VDD ramp, so rst_n stays low
XMOP rst_n w VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver, ~100 fF of reset pins
XMON rst_n w VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; driver, stronger down: wins while VDD is below threshold

* WIRES
XCW_d d VSS cparasitic c=2f
XCW_q q VSS cparasitic c=1f
XCW_v1 v1 VSS cparasitic c=1f
XCW_m m VSS cparasitic c=1f
XCW_h h VSS cparasitic c=1f
XCW_valid valid VSS cparasitic c=2f
XCW_g1 g1 VSS cparasitic c=1f
XCW_w w VSS cparasitic c=1f
.ends por
