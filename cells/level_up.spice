.subckt level_up VDD VDDL VSS rst_n in out

* INPUT COMPLEMENT ON VDDL
* lv PMOS in its own n-well tied to VDDL
XMIP inb in VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives 6 um of lv gate and the 12 um2 hv limiter gate within 50 us at 0.3 V, ss 0 C
XMIN inb in VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; leaks 11 pA at 0.6 V, 27 C (leak_lv_nmos L=0.13)

* PULL-DOWNS, LV, STACKED
* two in series cut the off leak with VDD on the drain to a few pA
XMN1A x in m1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; stack of two, ~0.4 uA at Vgs 0.35, 0 C (gmid_lv_nmos L=0.13) against ~6 nA of XMP1S
XMN1B m1 in VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; see XMN1A
XMN2A y inb m2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; mirror of XMN1A
XMN2B m2 inb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; mirror of XMN1B

* CURRENT-LIMITED CROSS-COUPLED LOADS, HV
* the series PMOS has its gate on the VDDL input, so it is weak exactly while its side is pulled down
* n-wells of all hv PMOS tied to VDD
XMP1C a1 y VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; cross-coupled, short: full pull-up once released
XMP1S x in a1 VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; limiter, ~6 nA at Vsg 0.9, 0 C (gmid_hv_pmos L=5 scaled to 40 um)
XMP2C a2 x VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirror of XMP1C
XMP2S y inb a2 VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirror of XMP1S

* RESET GATE AND DRIVER, HV
* out = y and rst_n, so out is 0 whenever rst_n is low, also during the VDD ramp
XMGP1 z y VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nand, hv for fA leak
XMGP2 z rst_n VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nand, holds z at VDD in reset
XMGN1 z y g1 VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nand series
XMGN2 g1 rst_n VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nand series
XMOP out z VDD VDD sg13_hv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; driver, ~10 fF load in us
XMON out z VSS VSS sg13_hv_nmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; driver, on with z at VDD in reset

* WIRES
XCW_inb inb VSS cparasitic c=1f
XCW_x x VSS cparasitic c=2f
XCW_y y VSS cparasitic c=2f
XCW_m1 m1 VSS cparasitic c=1f
XCW_m2 m2 VSS cparasitic c=1f
XCW_a1 a1 VSS cparasitic c=1f
XCW_a2 a2 VSS cparasitic c=1f
XCW_z z VSS cparasitic c=1f
XCW_g1 g1 VSS cparasitic c=1f
.ends level_up
