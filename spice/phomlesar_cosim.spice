* phomlesar with the controller in d_cosim

.subckt phomlesar_cosim VINP VINN VREF VDDA VSSA CLK RST_N
+ DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DVALID

xcore VINP VINN VREF VDDA VSSA CLK SAMPLE TPS DRV_EN BPS CMP_EN
+ DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ OUT phomlesar

* controller inputs
ain [CLK RST_N OUT] [clk_d rst_n_d comp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* controller
* signoff replaces $ROOT with the project root. A plain ngspice run keeps the text as it is,
* so it needs a copy of this file with $ROOT replaced by the path of the checkout.
actrl [clk_d rst_n_d comp_d]
+ [sample_d tps_inv drv_en_inv bps_d cmp_en_d
+  dp10_d dp9_inv dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn10_inv dn9_d dn8_inv dn7_inv dn6_inv dn5_inv dn4_inv dn3_inv dn2_inv dn1_inv dn0_inv
+  dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+  dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d
+  dsar9_d dsar8_d dsar7_d dsar6_d dsar5_d dsar4_d dsar3_d dsar2_d dsar1_d dsar0_d
+  ones4_d ones3_d ones2_d ones1_d ones0_d] sar_ctrl
.model sar_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=50p

* bridges to the analog nets
* d_cosim holds its outputs at 0 through the DC operating point. The outputs that are high in
* reset come out of the controller inverted and pass the inverting bridge, so the operating
* point already has the reset state. Every bridge feeds its net through 700 ohm, the output
* resistance of a small logic cell, so the input buffers of the cells see a real driver.
aout [sample_d bps_d cmp_en_d dp10_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn9_d
+  dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+  dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d]
+ [sample_a bps_a cmp_en_a dp10_a dp8_a dp7_a dp6_a dp5_a dp4_a dp3_a dp2_a dp1_a dp0_a dn9_a
+  dout15_a dout14_a dout13_a dout12_a dout11_a dout10_a dout9_a dout8_a
+  dout7_a dout6_a dout5_a dout4_a dout3_a dout2_a dout1_a dout0_a dvalid_a] to_analog
ainv [tps_inv drv_en_inv dp9_inv dn10_inv dn8_inv dn7_inv dn6_inv dn5_inv dn4_inv dn3_inv dn2_inv
+  dn1_inv dn0_inv]
+ [tps_a drv_en_a dp9_a dn10_a dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a dn0_a] to_analog_inverted
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p
.model to_analog_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p

rsample sample_a SAMPLE 700
rtps tps_a TPS 700
rdrv_en drv_en_a DRV_EN 700
rbps bps_a BPS 700
rcmp_en cmp_en_a CMP_EN 700
rdp10 dp10_a DP10 700
rdp9 dp9_a DP9 700
rdp8 dp8_a DP8 700
rdp7 dp7_a DP7 700
rdp6 dp6_a DP6 700
rdp5 dp5_a DP5 700
rdp4 dp4_a DP4 700
rdp3 dp3_a DP3 700
rdp2 dp2_a DP2 700
rdp1 dp1_a DP1 700
rdp0 dp0_a DP0 700
rdn10 dn10_a DN10 700
rdn9 dn9_a DN9 700
rdn8 dn8_a DN8 700
rdn7 dn7_a DN7 700
rdn6 dn6_a DN6 700
rdn5 dn5_a DN5 700
rdn4 dn4_a DN4 700
rdn3 dn3_a DN3 700
rdn2 dn2_a DN2 700
rdn1 dn1_a DN1 700
rdn0 dn0_a DN0 700
rdout15 dout15_a DOUT15 700
rdout14 dout14_a DOUT14 700
rdout13 dout13_a DOUT13 700
rdout12 dout12_a DOUT12 700
rdout11 dout11_a DOUT11 700
rdout10 dout10_a DOUT10 700
rdout9 dout9_a DOUT9 700
rdout8 dout8_a DOUT8 700
rdout7 dout7_a DOUT7 700
rdout6 dout6_a DOUT6 700
rdout5 dout5_a DOUT5 700
rdout4 dout4_a DOUT4 700
rdout3 dout3_a DOUT3 700
rdout2 dout2_a DOUT2 700
rdout1 dout1_a DOUT1 700
rdout0 dout0_a DOUT0 700
rdvalid dvalid_a DVALID 700

* sar code and ones count
aprobe [dsar9_d dsar8_d dsar7_d dsar6_d dsar5_d dsar4_d dsar3_d dsar2_d dsar1_d dsar0_d
+  ones4_d ones3_d ones2_d ones1_d ones0_d]
+ [dsar9 dsar8 dsar7 dsar6 dsar5 dsar4 dsar3 dsar2 dsar1 dsar0 ones4 ones3 ones2 ones1 ones0] to_analog

.ends phomlesar_cosim
