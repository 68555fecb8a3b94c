* harvester IP top level with the serial port

* The logic top is a d_cosim instance whose model (harvester_logic_cosim) the bench defines,
* because the path of the compiled logic belongs to the run, not to the circuit.
.subckt harvester_top VBAT VSS VIN LX VREF RST_N SCLK SDI CS_N SDO

* analog blocks
xbias VBAT VSS ib_hyst ib_ontime ib_zcd bias
xhyst VIN VREF VBAT VSS ib_hyst zcd_en_b start_b fire hysteretic
xontime VIN VBAT VSS ib_ontime start_b done ton_trim3_b ton_trim2_b ton_trim1_b ton_trim0_b ontime
xzcd LX VBAT VSS ib_zcd zcd_en_b gp zcd_gp_b zcd_a zcd_b zcd_s zcd_r zcd
xzcd_decision VBAT VSS ib_zcd zcd_arm_b zero zcd_trim3_b zcd_trim2_b zcd_trim1_b zcd_trim0_b gp zcd_gp_b
+ zcd_a zcd_b zcd_s zcd_r zcd_decision
xdrive LX VIN VBAT VSS mn_on_b mp_on_b zero damp_b gn gp power_driver
xstage LX VBAT VSS gn gp power_stage

* comparator outputs and pins into the logic
xin_fire fire VSS VSS VBAT VBAT fire_l sky130_fd_sc_hd__buf_2
xin_done done VSS VSS VBAT VBAT done_l sky130_fd_sc_hd__buf_2
xin_zero zero VSS VSS VBAT VBAT zero_l sky130_fd_sc_hd__buf_2
xin_rst RST_N VSS VSS VBAT VBAT rst_l sky130_fd_sc_hd__buf_2
xin_sclk SCLK VSS VSS VBAT VBAT sclk_l sky130_fd_sc_hd__buf_2
xin_sdi SDI VSS VSS VBAT VBAT sdi_l sky130_fd_sc_hd__buf_2
xin_cs CS_N VSS VSS VBAT VBAT cs_l sky130_fd_sc_hd__buf_2

* serial port, packet counter and sequencer
ain [fire_l done_l zero_l rst_l sclk_l sdi_l cs_l] [fire_d done_d zero_d rst_d sclk_d sdi_d cs_d] logic_in
alogic [fire_d done_d zero_d rst_d sclk_d sdi_d cs_d] [mn_on_d mp_on_d start_d zcd_en_d zcd_arm_d damp_d sdo_d
+ ton_trim3_d ton_trim2_d ton_trim1_d ton_trim0_d zcd_trim3_d zcd_trim2_d zcd_trim1_d zcd_trim0_d]
+ harvester_logic_cosim
aout [mn_on_d mp_on_d start_d zcd_en_d zcd_arm_d damp_d sdo_d ton_trim3_d ton_trim2_d ton_trim1_d ton_trim0_d
+ zcd_trim3_d zcd_trim2_d zcd_trim1_d zcd_trim0_d] [mn_on mp_on start zcd_en zcd_arm damp sdo ton_trim3 ton_trim2
+ ton_trim1 ton_trim0 zcd_trim3 zcd_trim2 zcd_trim1 zcd_trim0] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* logic outputs to the blocks and the pin
xout_mn mn_on VSS VSS VBAT VBAT mn_on_b sky130_fd_sc_hd__buf_2
xout_mp mp_on VSS VSS VBAT VBAT mp_on_b sky130_fd_sc_hd__buf_2
xout_start start VSS VSS VBAT VBAT start_b sky130_fd_sc_hd__buf_2
xout_zcd_en zcd_en VSS VSS VBAT VBAT zcd_en_b sky130_fd_sc_hd__buf_2
xout_zcd_arm zcd_arm VSS VSS VBAT VBAT zcd_arm_b sky130_fd_sc_hd__buf_2
xout_damp damp VSS VSS VBAT VBAT damp_b sky130_fd_sc_hd__buf_2
xout_sdo sdo VSS VSS VBAT VBAT SDO sky130_fd_sc_hd__buf_4
xout_ton3 ton_trim3 VSS VSS VBAT VBAT ton_trim3_b sky130_fd_sc_hd__buf_1
xout_ton2 ton_trim2 VSS VSS VBAT VBAT ton_trim2_b sky130_fd_sc_hd__buf_1
xout_ton1 ton_trim1 VSS VSS VBAT VBAT ton_trim1_b sky130_fd_sc_hd__buf_1
xout_ton0 ton_trim0 VSS VSS VBAT VBAT ton_trim0_b sky130_fd_sc_hd__buf_1
xout_zcd3 zcd_trim3 VSS VSS VBAT VBAT zcd_trim3_b sky130_fd_sc_hd__buf_1
xout_zcd2 zcd_trim2 VSS VSS VBAT VBAT zcd_trim2_b sky130_fd_sc_hd__buf_1
xout_zcd1 zcd_trim1 VSS VSS VBAT VBAT zcd_trim1_b sky130_fd_sc_hd__buf_1
xout_zcd0 zcd_trim0 VSS VSS VBAT VBAT zcd_trim0_b sky130_fd_sc_hd__buf_1

* estimated wire loads
cw_lx LX VSS 0.2p $ estimated wire load
cw_vin VIN VSS 0.2p $ estimated wire load
cw_ib_hyst ib_hyst VSS 20f $ estimated wire load
cw_ib_ontime ib_ontime VSS 20f $ estimated wire load
cw_ib_zcd ib_zcd VSS 20f $ estimated wire load
cw_done done VSS 10f $ estimated wire load
cw_zero zero VSS 10f $ estimated wire load
.ends
