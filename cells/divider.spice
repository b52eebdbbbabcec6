.subckt divider VDD VSS t7 t6 t5 t4 t3 t2 t1
* EIGHT EQUAL DIODES, EACH IN ITS OWN N-WELL TIED TO ITS SOURCE
* 200 pA at 0.15 V, 27 C (gmid_lv_pmos L=5: 4.9e-11 A/um at 2 um, W=4 doubles it); about twice the former 3 pA at ss 0 C.
* L=5, not 10: twice the current on half the gate area, so a tap kicked at ss 0 C settles about four
* times faster (bias_start at slow_cold with the extracted hold core: 12.44 ms at 4/10, 5.83 ms at 4/5,
* docs/notes/bias.md); 20 um2 for 0.5 mV sigma of each drop (delvto 2.2 mV*um), trimmed out with the rest
XM8 t7 t7 VDD VDD sg13_lv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; top drop, Vr = VDD - t7
XM7 t6 t6 t7 t7 sg13_lv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same unit
XM6 t5 t5 t6 t6 sg13_lv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same unit
XM5 t4 t4 t5 t5 sg13_lv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same unit
XM4 t3 t3 t4 t4 sg13_lv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same unit
XM3 t2 t2 t3 t3 sg13_lv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same unit
XM2 t1 t1 t2 t2 sg13_lv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same unit
XM1 VSS VSS t1 t1 sg13_lv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; bottom drop

* WIRING
XCW_t7 t7 VSS cparasitic c=3f
XCW_t6 t6 VSS cparasitic c=5f ; runs to the high comparator
XCW_t5 t5 VSS cparasitic c=3f
XCW_t4 t4 VSS cparasitic c=3f
XCW_t3 t3 VSS cparasitic c=2f
XCW_t2 t2 VSS cparasitic c=5f ; runs to the low comparator
XCW_t1 t1 VSS cparasitic c=2f
.ends divider
