.subckt sleep_timer VDD VSS EN REFRESH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY
xcore VDD VSS EN REFRESH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY VDDL clk_l rst_l ready_l bias_l p1_l guard_l sleep_timer_core
xseq clk_l rst_l REFRESH ready_l bias_l p1_l guard_l VDDL VSS sequencer
.ends sleep_timer

* EVERYTHING BUT THE SEQUENCER'S LOGIC
* The long benches put the sequencer in co-simulation on these pins (benches/cosim).
.subckt sleep_timer_core VDD VSS EN REFRESH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY VDDL clk_l rst_l ready_l bias_l p1_l guard_l
* REFERENCES
xdiv VDD VSS t7 t6 t5 t4 t3 t2 t1 divider
xbias VDD VSS bias_en t7 bn TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bias_loop
xhold VDD VSS bn t5 cbias_hi ilive iheld p1 guard hold_core

* OSCILLATOR
xramp VDD VSS ilive iheld guard dir rst_n ramp cbias_hi cbias_lo ramp ; held is the guard phase
xchi VDD VSS ramp t6 cbias_lo set comparator_hi
xclo VDD VSS ramp t2 cbias_hi clr comparator_lo
xlatch VDD VSS VDDL rst_n set clr dir CLK clk_l sr_latch

* SEQUENCER ON VDDL
xreg VDD VSS t3 VDDL vddl_reg ; tap 3 = 3/8 VDD, VDDL settles nUT ln 10 above it: 0.530 V at tt, 0.450 V at slow_cold (vddl_reg_load.sp); the sequencer's leakage grows with VDDL
xpor VDD VSS VDDL EN rst_n por
xrstbuf rst_l rst_n VDDL VSS sg13g2_buf_1 ; kit buffer on VDDL: one lv gate sees rst_n at VDD level, not the 19 reset pins (528 pA of gate tunnelling at tt, docs/notes/vddl.md)
xlbias VDD VDDL VSS rst_n bias_l bias_en level_up
xlp1 VDD VDDL VSS rst_n p1_l p1 level_up
xlguard VDD VDDL VSS rst_n guard_l guard level_up
xlready VDD VDDL VSS rst_n ready_l READY level_up

* WIRING
XCW_t7 t7 VSS cparasitic c=10f ; divider to A0, the start-up and the hold amplifier's tail
XCW_t6 t6 VSS cparasitic c=10f
XCW_t5 t5 VSS cparasitic c=10f
XCW_t4 t4 VSS cparasitic c=2f ; unused tap, stub only
XCW_t2 t2 VSS cparasitic c=10f
XCW_bn bn VSS cparasitic c=10f
XCW_ilive ilive VSS cparasitic c=10f
XCW_iheld iheld VSS cparasitic c=10f
XCW_ramp ramp VSS cparasitic c=10f
XCW_set set VSS cparasitic c=5f
XCW_clr clr VSS cparasitic c=5f
XCW_dir dir VSS cparasitic c=5f
XCW_clk_l clk_l VSS cparasitic c=10f
XCW_rst_n rst_n VSS cparasitic c=20f ; reaches every block
XCW_rst_l rst_l VSS cparasitic c=10f ; buffer to the sequencer's reset pins
XCW_VDDL VDDL VSS cparasitic c=20f
XCW_t3 t3 VSS cparasitic c=5f ; divider to vddl_reg only
XCW_t1 t1 VSS cparasitic c=2f ; unused tap, stub only
XCW_cbias_hi cbias_hi VSS cparasitic c=10f ; ramp to comparator_lo and the hold amplifier's tail
XCW_cbias_lo cbias_lo VSS cparasitic c=5f ; ramp to comparator_hi
XCW_bias_l bias_l VSS cparasitic c=3f ; sequencer to its level shifter
XCW_p1_l p1_l VSS cparasitic c=3f
XCW_guard_l guard_l VSS cparasitic c=3f
XCW_ready_l ready_l VSS cparasitic c=3f
XCW_bias_en bias_en VSS cparasitic c=5f ; level shifter to the bias loop
XCW_p1 p1 VSS cparasitic c=5f ; level shifter to the hold stage
XCW_guard guard VSS cparasitic c=10f ; level shifter to the hold stage and the ramp
.ends sleep_timer_core
