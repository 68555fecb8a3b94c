.subckt zcd_decision VBAT VSS IBIAS ARM ZERO TRIM3 TRIM2 TRIM1 TRIM0 GP GP_B A B S R

* bias line hold
* 3.2 pF holds the line against the gate charge drawn when EN and LX switch
xchold IBIAS VBAT sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* sink line
* a copy of the reference diode (two pair fingers in series) into an nmos unit; every sink below is
* made of that unit
xmn0a nb IBIAS nb_mid VBAT sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn0b nb_mid IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
xmnd nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnb nb VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xigp_p GP_B GP VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigp_n GP_B GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink switch
* The early-trip and trim sinks only run while mp is on. Drawn through the hold device during
* energize they would start b far on the zero side, which the first stage could not leave in
* time at fast_hot.
xmsk nsk GP_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* early trip
* 18 units (0.9 uA) drawn through the sense switch. They stand in for the lag of the first stage
* and the decision behind LX, so that the trim lands near mid-scale (codes 8, 7 and 10 at tt,
* slow_cold and fast_hot, extracted front end, no mismatch) and mismatch samples keep one code
* spare at each end (codes 1 to 14).
xme S nb nsk VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=18 mult=18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* offset trim
* binary sinks, each drawn through the sense switch (bit low) or the reference switch (bit high),
* one unit (50 nA) a step, about 0.16 mA of inductor current at fast_hot
xu0 t0 nb nsk VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1 t1 nb nsk VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2 t2 nb nsk VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3 t3 nb nsk VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss0 S trim_b0 t0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr0 R TRIM0 t0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss1 S trim_b1 t1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr1 R TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss2 S trim_b2 t2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr2 R TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss3 S trim_b3 t3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr3 R TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xti0p trim_b0 TRIM0 VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xti0n trim_b0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xti1p trim_b1 TRIM1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xti1n trim_b1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xti2p trim_b2 TRIM2 VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xti2n trim_b2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xti3p trim_b3 TRIM3 VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xti3n trim_b3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, armed only
* compares b with a, so the systematic offset of the two stages cancels
xm5a p7 A ns2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5b c B ns2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 p7 p7 VBAT VBAT sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8 c p7 VBAT VBAT sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmarm ns2 ARM nt VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, 360 sink units (18 uA)
xmtail nt nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=360 mult=360 ad=0.29 as=0.29 pd=2.58 ps=2.58
* while ARM is low both mirror nodes are pulled to VBAT. A pull-down on c would find a path through
* m5b and m5a.
xmoff p7 ARM VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcl c ARM VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xia1p arm_b ARM VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xia1n arm_b ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* logic level
* The threshold is near VBAT/2. A threshold skewed toward the NMOS threshold voltage fell to
* 0.35 V at fast_hot and cut the decision there to under 7 ns, while slow_cold stayed at 13 ns.
xic1p cb c VBAT VBAT sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xic1n cb c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xic2p cbuf cb VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xic2n cbuf cb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* blanking after ARM
* about 50 ns at tt, 80 ns at slow_cold and 31 ns at fast_hot. The seen latch keeps an early
* decision out, so the blanking only has to cover LX settling and the kick of the sinks when mp
* turns on. At 150 ns (slow_cold) it outlasted the trip in the shortest drain phase and set ZERO
* itself, and at 15 ns (fast_hot) the kick of a high trim code set ZERO 10 ns into the drain.
* two in series, as the reference diode is
xbsa dsrc IBIAS dmid VBAT sky130_fd_pr__pfet_01v8 w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbsb dmid IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbsw d arm_b dsrc VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbdis d arm_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd d VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xid1p d_b d VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xid1n d_b d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xid2p arm_late d_b VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xid2n arm_late d_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drain timeout
* If the comparator is never on the not-zero side (a packet with a very small peak), seen would
* never set and MP would stay on while the inductor current reverses. This timer, three fifths of
* the blanking current into the same capacitor, sets seen after the blanking has ended and long
* after the comparator sets it in a normal packet, so ZERO then follows the comparator at once.
xtsa tsrc IBIAS tmid VBAT sky130_fd_pr__pfet_01v8 w=3 l=0.9 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtsb tmid IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=3 l=0.9 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtsw timer arm_b tsrc VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtdis timer arm_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xct timer VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xil1p timer_b timer VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xil1n timer_b timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* not-zero seen while armed
* ZERO can only set once the comparator has been on the not-zero side after ARM, so a first
* stage that has not caught up with LX cannot end the drain phase at once
xn1p1 seen_s cb VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1p2 seen_s ARM VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1n1 seen_s cb n1m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1n2 n1m ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2p1 seen seen_s VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2p2 seen seen_b VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2p3 seen timer_b VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2n1 seen seen_s n2m VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn2n2 n2m seen_b n2l VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn2n3 n2l timer_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3p1 seen_b ARM VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3p2 seen_b seen VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3n1 seen_b ARM n3m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3n2 n3m seen VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set gate and latch, cleared by ARM low
* ZERO holds once set, so ringing at LX after mp opens cannot clear it
xg1p1 s_b cbuf VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1p2 s_b arm_late VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1p3 s_b seen VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1n1 s_b cbuf g1m VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xg1n2 g1m arm_late g1l VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xg1n3 g1l seen VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xg2p1 q s_b VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2p2 q qb VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2n1 q s_b g2m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2n2 g2m qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg3p1 qb ARM VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg3p2 qb q VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg3n1 qb ARM g3m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg3n2 g3m q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xzp ZERO qb VBAT VBAT sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xzn ZERO qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wiring, including the nets to the front end
cw_s S VSS 10f $ estimated wire load
cw_r R VSS 10f $ estimated wire load
cw_a A VSS 5f $ estimated wire load
cw_b B VSS 5f $ estimated wire load
cw_c c VSS 3f $ estimated wire load
cw_nb nb VSS 10f $ estimated wire load
cw_gp_b GP_B VSS 3f $ estimated wire load
cw_seen seen VSS 2f $ estimated wire load
cw_zero_set s_b VSS 2f $ estimated wire load

.ends zcd_decision
