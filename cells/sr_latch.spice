.subckt sr_latch VDD VSS VDDL rst_n s r dir clk clk_l

* RESET INVERTER
XMRN rst rst_n VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long channel, as every gate here
XMRP rst rst_n VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long channel

* ARMING
* armed = 0 in reset and set once s has been seen low after it: a comparator_hi that wakes with its output high,
* while its bias is still starting, cannot give a clock edge before it has seen the ramp below t6
XMSN sb s VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sb = not s, long channel
XMSP sb s VDD VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long channel
XMAN1 arm rst VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor2 (rst, armb)
XMAN2 arm armb VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor2, feedback
XMAP1 a1 rst VDD VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nor2 pull-up stack
XMAP2 arm armb a1 VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nor2 pull-up stack, feedback
XMBN4 armb sb VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor2 (sb, arm)
XMBN5 armb arm VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor2, feedback
XMBP4 a2 sb VDD VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nor2 pull-up stack
XMBP5 armb arm a2 VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nor2 pull-up stack, feedback

* LATCH
* q = nor(r, rst, qb): clk; qb = not(s and arm or q): dir. Reset wins over both inputs. Channels of 4 um
* keep the crowbar below about 3 nA while s or r pass mid-rail slowly.
XMQN1 q r VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor3 pull-down
XMQN2 q rst VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor3 pull-down
XMQN3 q qb VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor3 pull-down, feedback
XMQP1 q1 r VDD VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nor3 pull-up stack, twice as wide for three in series
XMQP2 q2 rst q1 VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nor3 pull-up stack
XMQP3 q qb q2 VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nor3 pull-up stack, feedback
XMBN1 qb s b1 VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; aoi21: s and arm in series
XMBN2 b1 arm VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; aoi21 series
XMBN3 qb q VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; aoi21: feedback
XMBP1 b2 s VDD VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; aoi21 pull-up: s or arm, then q
XMBP2 b2 arm VDD VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; aoi21 pull-up
XMBP3 qb q b2 VDD sg13_hv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; aoi21 pull-up, feedback

* OUTPUTS
XMDN dir q VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; dir = not q; drives the ramp and the clock drivers; long for low leakage hot
XMDP dir q VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dir = not q
XMCN clk dir VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pin driver: 1 pF in about 0.5 us at slow_cold
XMCP clk dir VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pin driver
* VDDL copy: the VDD-level input turns the lv PMOS hard off, so no level shifter is needed
XMLN clk_l dir VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hv: full VDD gate drive, fA off leak
XMLP clk_l dir VDDL VDDL sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; lv: on at VDDL 0.45 V, slow_cold; n-well at VDDL

* WIRES
XCW_rst rst VSS cparasitic c=1f
XCW_arm arm VSS cparasitic c=1f
XCW_armb armb VSS cparasitic c=1f
XCW_a1 a1 VSS cparasitic c=1f
XCW_a2 a2 VSS cparasitic c=1f
XCW_q q VSS cparasitic c=1f
XCW_qb qb VSS cparasitic c=1f
XCW_q1 q1 VSS cparasitic c=1f
XCW_q2 q2 VSS cparasitic c=1f
XCW_b1 b1 VSS cparasitic c=1f
XCW_b2 b2 VSS cparasitic c=1f
XCW_sb sb VSS cparasitic c=1f
XCW_dir dir VSS cparasitic c=3f ; to the ramp and the two drivers
.ends sr_latch
