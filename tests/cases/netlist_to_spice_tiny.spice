.subckt tiny clk rst_n a_1_ a_0_ q VDDL VSS
X_1_ _0_ a_1_ a_0_ VDDL VSS sg13g2_nand2_1
Xff_q q clk _0_ rst_n VDDL VSS sg13g2_dfrbpq_1
X_2_ one VDDL VSS sg13g2_tiehi
.ends tiny
