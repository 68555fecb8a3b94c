* harvester top level

* The sequencer is a d_cosim instance whose model (sequencer_cosim) the bench defines,
* because the path of the compiled sequencer belongs to the run, not to the circuit.
.subckt harvester VIN LX VBAT VSS VREF EN RST_N
+ TON_TRIM3 TON_TRIM2 TON_TRIM1 TON_TRIM0 ZCD_TRIM3 ZCD_TRIM2 ZCD_TRIM1 ZCD_TRIM0

* analog blocks
xbias VBAT VSS ib_hyst ib_ontime ib_zcd bias
xhyst VIN VREF VBAT VSS ib_hyst zcd_en_b start_b fire hysteretic
xontime VIN VBAT VSS ib_ontime start_b done TON_TRIM3 TON_TRIM2 TON_TRIM1 TON_TRIM0 ontime
xzcd LX VBAT VSS ib_zcd zcd_en_b gp zcd_gp_b zcd_a zcd_b zcd_s zcd_r zcd
xzcd_decision VBAT VSS ib_zcd zcd_arm_b zero ZCD_TRIM3 ZCD_TRIM2 ZCD_TRIM1 ZCD_TRIM0 gp zcd_gp_b zcd_a zcd_b zcd_s zcd_r zcd_decision
xdrive LX VIN VBAT VSS mn_on_b mp_on_b zero damp_b gn gp power_driver
xstage LX VBAT VSS gn gp power_stage

* comparator outputs and pins into the logic
xin_fire fire VSS VSS VBAT VBAT fire_l sky130_fd_sc_hd__buf_2
xin_done done VSS VSS VBAT VBAT done_l sky130_fd_sc_hd__buf_2
xin_zero zero VSS VSS VBAT VBAT zero_l sky130_fd_sc_hd__buf_2
xin_en EN VSS VSS VBAT VBAT en_l sky130_fd_sc_hd__buf_2
xin_rst RST_N VSS VSS VBAT VBAT rst_l sky130_fd_sc_hd__buf_2

* sequencer and packet counter
ain [fire_l done_l zero_l en_l rst_l] [fire_d done_d zero_d en_d rst_d] logic_in
aseq [fire_d done_d zero_d en_d rst_d] [count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ mn_on_d mp_on_d start_d zcd_en_d zcd_arm_d damp_d] sequencer_cosim
aout [mn_on_d mp_on_d start_d zcd_en_d zcd_arm_d damp_d] [mn_on mp_on start zcd_en zcd_arm damp] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* logic outputs to the blocks
xout_mn mn_on VSS VSS VBAT VBAT mn_on_b sky130_fd_sc_hd__buf_2
xout_mp mp_on VSS VSS VBAT VBAT mp_on_b sky130_fd_sc_hd__buf_2
xout_start start VSS VSS VBAT VBAT start_b sky130_fd_sc_hd__buf_2
xout_zcd_en zcd_en VSS VSS VBAT VBAT zcd_en_b sky130_fd_sc_hd__buf_2
xout_zcd_arm zcd_arm VSS VSS VBAT VBAT zcd_arm_b sky130_fd_sc_hd__buf_2
xout_damp damp VSS VSS VBAT VBAT damp_b sky130_fd_sc_hd__buf_2

* estimated wire loads
cw_lx LX VSS 0.2p $ estimated wire load
cw_vin VIN VSS 0.2p $ estimated wire load
cw_ib_hyst ib_hyst VSS 20f $ estimated wire load
cw_ib_ontime ib_ontime VSS 20f $ estimated wire load
cw_ib_zcd ib_zcd VSS 20f $ estimated wire load
cw_done done VSS 10f $ estimated wire load
cw_zero zero VSS 10f $ estimated wire load
.ends
