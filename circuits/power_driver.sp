.subckt power_driver LX VIN VBAT VSS MN_ON MP_ON ZERO DAMP GN GP

* mn chain
* fanout 4 stages, about 42 and 60 ps each at tt (inverter delay table, wn 4 to 32)
* input stage, small load on the sequencer buffer
xn1p mn_on_b MN_ON VBAT VBAT sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1n mn_on_b MN_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* nor gate: mn only turns on once gp_b is low (mp gate high), series pmos at 4x for equal drive
xn2p1 n_nor_mid gp_b VBAT VBAT sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xn2p2 n_nor mn_on_b n_nor_mid VBAT sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xn2n1 n_nor gp_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2n2 n_nor mn_on_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* taper 4 towards the 1 pF gate
xn3p n_mid n_nor VBAT VBAT sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xn3n n_mid n_nor VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xn4p GN n_mid VBAT VBAT sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xn4n GN n_mid VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* gp sense: the weak nmos puts the threshold at 1.02 V (dc, tt), so mp is nearly off before mn starts
xs1p gp_b GP VBAT VBAT sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1n gp_b GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mp chain
* ZERO opens mp here, ahead of the sequencer, so no logic sits between the detector's decision
* and the gate. The sequencer's mp_on follows and falls before ARM clears ZERO.
* The weak long nmos slows the fall of zero_b by about 0.4 ns at fast_hot, which keeps the
* decision delay above 7 ns there.
xz1p zero_b ZERO VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xz1n zero_b ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nand gate: the mp gate only falls once gn_b is high (mn gate low) and ZERO is low
* three nmos in series at w=9 pull down as a two-input nand at w=6 would
xp1p1 p_nand MP_ON VBAT VBAT sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1p2 p_nand gn_b VBAT VBAT sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1p3 p_nand zero_b VBAT VBAT sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1n1 p_nand MP_ON p_nand_mid VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp1n2 p_nand_mid gn_b p_nand_low VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp1n3 p_nand_low zero_b VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
* taper 4 towards the 1.2 pF gate
xp2p p_mid p_nand VBAT VBAT sky130_fd_pr__pfet_01v8 w=32 l=0.18 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xp2n p_mid p_nand VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xp3p GP p_mid VBAT VBAT sky130_fd_pr__pfet_01v8 w=140 l=0.18 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
xp3n GP p_mid VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
* gn sense: the strong nmos puts the threshold at 0.63 V (dc, tt), where mn carries under 1 mA
xs2p gn_b GN VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n gn_b GN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* damping switch
* nmos alone, because a pmos could not turn on with its source at VIN 0.3 to 0.5 V. With DAMP low it
* stays off over LX 0 to VBAT + 0.7 V, and conducts a few uA only while the mn body diode already
* clamps LX below VSS.
* about 150 ohm at vgs 1.4 V, small beside the resistor
xmd damp_mid DAMP VIN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2.9 kohm (op, tt): 0.5 sqrt(L/C) for 47 uH and about 1 pF at LX, of which this block is 0.75 pF (ac, tt)
xrd LX damp_mid VSS sky130_fd_pr__res_high_po w=0.69 l=5

* wiring from the chains to the switches
cw_gn GN VSS 0.1p $ estimated wire load
cw_gp GP VSS 0.1p $ estimated wire load

.ends power_driver
