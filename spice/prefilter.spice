* prefilter: signal chain, calibration path, level shifters and cal_ctrl
* cal_ctrl runs in d_cosim through the model cal_ctrl_logic, which the testbench defines with its
* compiled Icarus image, because the image's path belongs to the run and not to the IP

.subckt prefilter inp inn outp outn clk rst_n cal_done cal_error vdd vddd vss

* signal path
Xchain inp inn outp outn vbn vbp vcas vdd vss chain

* bias and calibration path, 3.3 V domain
Xcalib code5 code4 code3 code2 code1 code0 en osc vbn vbp vcas vdd vss calib

* level shifters
Xinterface code_lo5 code_lo4 code_lo3 code_lo2 code_lo1 code_lo0 en_lo osc
+ code5 code4 code3 code2 code1 code0 en osc_lo vdd vddd vss interface

* calibration logic
Aclock_in [clk rst_n osc_lo] [clk_d rst_n_d osc_d] logic_in
Acal [clk_d rst_n_d osc_d] [code_d5 code_d4 code_d3 code_d2 code_d1 code_d0 en_d done_d error_d]
+ cal_ctrl_logic
Alogic_out [code_d5 code_d4 code_d3 code_d2 code_d1 code_d0 en_d done_d error_d]
+ [code_lo5 code_lo4 code_lo3 code_lo2 code_lo1 code_lo0 en_lo cal_done cal_error] logic_out

* bridges with the edges of the 1.2 V cells
.model logic_in adc_bridge in_low={0.35*vddd} in_high={0.65*vddd} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=60p t_fall=60p

.ends prefilter
