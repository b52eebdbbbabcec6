* The synthesised sequencer co-simulated in Icarus (d_cosim, benches/cosim/sequencer_cosim.v), with
* kit buffers at transistor level on VDDL at every pin, so that each analog block drives or is
* driven by a kit cell as it is with the sequencer in transistors. Only the buffers draw current
* from VDDL: the logic's own leakage is not in these runs. The deck that instantiates it defines
* the model sequencer_logic (d_cosim, simulation "ivlng", the compiled vvp file as its argument).

* VDDL / VDD, the one place it is set: 0.530 V at 1.2 V, tt (vddl_reg_load.sp: tap 3 plus the
* regulator's offset). The bridges' threshold and output swing follow it; model/macro.py reads it here.
.param vddl_ratio=0.44

.subckt sequencer_cosim clk rst_n refresh ready bias_on p1 guard VDDL VSS vddl={vdd*vddl_ratio}

* INPUTS
xbclk clk_b clk VDDL VSS sg13g2_buf_1
xbrst rst_b rst_n VDDL VSS sg13g2_buf_1
xbref ref_b refresh VDDL VSS sg13g2_buf_1
aadc [clk_b rst_b ref_b] [dclk drst dref] to_logic

* LOGIC
aseq [dclk drst dref] [dready dbias dp1 dguard] sequencer_logic

* OUTPUTS
adac [dready dbias dp1 dguard] [ready_a bias_a p1_a guard_a] to_vddl
xbready ready ready_a VDDL VSS sg13g2_buf_1
xbbias bias_on bias_a VDDL VSS sg13g2_buf_1
xbp1 p1 p1_a VDDL VSS sg13g2_buf_1
xbguard guard guard_a VDDL VSS sg13g2_buf_1

* one threshold at half of VDDL: between two thresholds the bridge gives an unknown, and 0 to x
* and x to 1 are two rising edges to the flip-flops. Edges of 10 ns into the output buffers.
.model to_logic adc_bridge(in_low={0.5 * vddl} in_high={0.5 * vddl})
.model to_vddl dac_bridge(out_low=0 out_high={vddl} t_rise=10n t_fall=10n)
.ends sequencer_cosim
