.subckt power_stage LX VBAT VSS GN GP

* power switches
* each switch sits in its own guard ring (p+ tap ring to VSS around mn, n+ ring to VBAT around mp), with
* a second ring between them, because LX goes a diode drop beyond both rails
* 800 um: conduction and gate energy about equal over the 588 ns triangle (761 ohm um and 1.27 fF/um
* at tt, op; nfet table, l=0.15, vgs 1.8: 452 uA/um), rmn 0.95 ohm
xmn LX GN VSS VSS sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
* 900 um: rmp 4.25 ohm at tt and 3.7 ohm at fast_hot, where the zcd lsb is set, so mp stays below its
* energy optimum (about 1 mm).
* Every pmos in this block is at l 0.18 because at l 0.15 they leak 8.9 nA/um at fast_hot, 10 uA idle
* for the block, against 0.03 nA/um at l 0.18 for 19% more resistance.
xmp LX GP VBAT VBAT sky130_fd_pr__pfet_01v8 w=900 l=0.18 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.68

.ends power_stage
