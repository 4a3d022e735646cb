* mekvane channel, rf path and calibration analog with its logic
.subckt channel rfin_p rfin_n rfout_p rfout_n vdd vss vddl clk rst_n state3 state2 state1 state0
+ cal_done cal_sat trim3 trim2 trim1 trim0
xcore rfin_p rfin_n rfout_p rfout_n vdd vss vddl
+ i_code4 i_code3 i_code2 i_code1 i_code0 q_code4 q_code3 q_code2 q_code1 q_code0 i_zero q_zero
+ i_neg q_neg trim3 trim2 trim1 trim0 trim_half hold_i hold_q strobe decision channel_core
xctrl clk rst_n state3 state2 state1 state0 decision
+ i_code4 i_code3 i_code2 i_code1 i_code0 q_code4 q_code3 q_code2 q_code1 q_code0
+ i_neg q_neg trim3 trim2 trim1 trim0 trim_half hold_i hold_q strobe cal_done cal_sat i_zero q_zero vddl vss ctrl
.ends channel

* analog part, driven by the logic's buffered outputs
.subckt channel_core rfin_p rfin_n rfout_p rfout_n vdd vss vddl
+ i_code4 i_code3 i_code2 i_code1 i_code0 q_code4 q_code3 q_code2 q_code1 q_code0 i_zero q_zero
+ i_neg q_neg trim3 trim2 trim1 trim0 trim_half hold_i hold_q strobe decision

* rf path
xbuf rfin_p rfin_n bo_p bo_n ib_buf vdd vss buffer
xqaf bo_p bo_n ip in qp qn vbl vss qaf
xvm ip in qp qn rfout_p rfout_n vdd vdd ti_a ti_b tq_a tq_b di_a di_b dq_a dq_b pi ni pq nq vdd vss vm
xlp vdd rfout_p ind l=3n   $ tank with the collector capacitance near 9.5 ghz, carries the quads' dc
xln vdd rfout_n ind l=3n   $ as xlp

* tail currents and signs
xdaci ti_a ti_b di_a di_b iref_i i_code4 i_code3 i_code2 i_code1 i_code0 i_zero vdd vsw vss dac
xdacq tq_a tq_b dq_a dq_b iref_q q_code4 q_code3 q_code2 q_code1 q_code0 q_zero vdd vsw vss dac
xls i_neg q_neg pi ni pq nq ib_ls vdd vddl vss lshift

* references
xbias trim3 trim2 trim1 trim0 trim_half iref_i iref_q ib_buf ib_det ib_ls vbl vsw vdd vss bias

* calibration readout
xdet rfout_p rfout_n hold_i hold_q rd_i rd_q nbias_cmp ib_det vdd vddl vss det
xcmp rd_q rd_i strobe decision nbias_cmp vdd vddl vss cmp

* estimated wire loads
cw_rfout_p rfout_p vss 30f
cw_rfout_n rfout_n vss 30f
.ends channel_core
