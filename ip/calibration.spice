.subckt calibration CAL_CLK RST_N AMP_OK LOCK_OK START3 START2 START1 START0
+ INJ_EN FINE3 FINE2 FINE1 FINE0 CAL_DONE CAL_LOCKED VDDD VSS

* INPUT BRIDGES
* threshold at half the bench supply vddd, referred to VSS
.model calibration_in adc_bridge (in_low={vddd/2} in_high={vddd/2}
+ rise_delay=20p fall_delay=20p)
AIN [%vd(CAL_CLK VSS) %vd(RST_N VSS) %vd(AMP_OK VSS) %vd(LOCK_OK VSS)
+ %vd(START3 VSS) %vd(START2 VSS) %vd(START1 VSS) %vd(START0 VSS)]
+ [clk_d rst_n_d amp_ok_d lock_ok_d start3_d start2_d start1_d start0_d] calibration_in

* LOGIC
* d_cosim opens the .vvp only when tran starts, and ngspice neither expands
* $ROOT in sim_args nor keeps its case. Every bench therefore runs
* "shell ln -sf $ROOT/build/rtl/calibration_cosim.vvp ." in .control before
* tran. The control language takes $ROOT from the environment there, and
* the link is opened relative to the working folder. The Icarus runtime
* starts once per ngspice process, so a second tran in the same run aborts.
* delay=20p replaces the 1 ns default
.model calibration_logic d_cosim (simulation="ivlng"
+ sim_args=["calibration_cosim.vvp"] delay=20p)
ALOGIC [clk_d rst_n_d amp_ok_d lock_ok_d start3_d start2_d start1_d start0_d]
+ [inj_en_d fine3_d fine2_d fine1_d fine0_d cal_done_d cal_locked_d] calibration_logic

* OUTPUT BRIDGES
.model calibration_out dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=20p t_fall=20p)
AOUT [inj_en_d fine3_d fine2_d fine1_d fine0_d cal_done_d cal_locked_d]
+ [%vd(inj_en_a VSS) %vd(fine3_a VSS) %vd(fine2_a VSS) %vd(fine1_a VSS)
+ %vd(fine0_a VSS) %vd(cal_done_a VSS) %vd(cal_locked_a VSS)] calibration_out

* OUTPUT DRIVERS
* two kit inverters per output so that the analog side sees real gate edges
* sg13g2_inv_1 comes from the kit netlist, which the bench includes
* inv_1: drives 20 fF of switch gate in about 100 ps at typical
XI1INJ inj_en_b inj_en_a VDDD VSS sg13g2_inv_1
XI2INJ INJ_EN inj_en_b VDDD VSS sg13g2_inv_1
XI1F3 fine3_b fine3_a VDDD VSS sg13g2_inv_1
XI2F3 FINE3 fine3_b VDDD VSS sg13g2_inv_1
XI1F2 fine2_b fine2_a VDDD VSS sg13g2_inv_1
XI2F2 FINE2 fine2_b VDDD VSS sg13g2_inv_1
XI1F1 fine1_b fine1_a VDDD VSS sg13g2_inv_1
XI2F1 FINE1 fine1_b VDDD VSS sg13g2_inv_1
XI1F0 fine0_b fine0_a VDDD VSS sg13g2_inv_1
XI2F0 FINE0 fine0_b VDDD VSS sg13g2_inv_1
XI1DONE cal_done_b cal_done_a VDDD VSS sg13g2_inv_1
XI2DONE CAL_DONE cal_done_b VDDD VSS sg13g2_inv_1
XI1LOCK cal_locked_b cal_locked_a VDDD VSS sg13g2_inv_1
XI2LOCK CAL_LOCKED cal_locked_b VDDD VSS sg13g2_inv_1
.ends calibration
