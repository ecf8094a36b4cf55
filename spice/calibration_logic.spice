* Calibration logic

.subckt calibration_logic clk en cmp_p cmp_n cal rst trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 ready vdd vss

* Sense the inputs at half supply
ainputs [clk en cmp_p cmp_n vss] [clk_d en_d cmp_p_d cmp_n_d low_d] logic_inputs
.model logic_inputs adc_bridge in_low={vdd/2} in_high={vdd/2}

* Run the controller in Icarus
* d_cosim takes the module's inputs and outputs in declaration order, each vector
* MSB first, so trim bit 5 comes before bit 0 here. The vvp path is relative to
* the folder ngspice runs in, which must be the project root.
acontroller [clk_d en_d cmp_p_d cmp_n_d]
+ [cal_d rst_d trim_p5_d trim_p4_d trim_p3_d trim_p2_d trim_p1_d trim_p0_d
+ trim_n5_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d ready_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration_controller.vvp"]

* Hold the en-low state until the controller first shows it
* d_cosim starts every output at zero and Icarus misses the fall of en at time
* zero, so cal would otherwise be low in the operating point and up to the first
* rising clock edge. The hold ends on the first rise of cal from the controller.
apower_on low_d cal_d NULL NULL power_on_d NULL power_on
.model power_on d_dff ic=1 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
acal_hold [cal_d power_on_d] cal_h hold
arst_hold [rst_d power_on_d] rst_h hold
atrim_p5_hold [trim_p5_d power_on_d] trim_p5_h hold
atrim_n5_hold [trim_n5_d power_on_d] trim_n5_h hold
.model hold d_or rise_delay=1p fall_delay=1p

* Drive the outputs rail to rail
aoutputs [cal_h rst_h trim_p0_d trim_p1_d trim_p2_d trim_p3_d trim_p4_d trim_p5_h
+ trim_n0_d trim_n1_d trim_n2_d trim_n3_d trim_n4_d trim_n5_h ready_d]
+ [cal rst trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 ready] logic_outputs
.model logic_outputs dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends calibration_logic
