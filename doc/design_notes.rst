Design notes
============

The converter carries the fixed-packet switched-inductor harvester of the 0.18 um study (CMOS
photovoltaic cells for microsystems, one cell against stacked cells, sections III.A to III.C) to
SKY130. The inductor (47 uH, 5.6 ohm) and the single N-well cell near 0.4 V are those of the
study. What changed, and why, is listed here.

Packet
------

The study fixes the inductor peak current and the conduction time of each packet and lets the
packet rate track the cell power, so that the loss of a packet, and with it the efficiency,
stays nearly constant across input power. Here the peak current is fixed at 5 mA and the
energize time follows vIN: the one-shot ramps a capacitor with a current of 10 vIN/RT, so the
on-time is CT VTH RT / (10 vIN) and the peak current CT VTH RT / (10 L), whatever vIN is. A fixed
on-time would move the peak current by 40% over the 0.3 to 0.5 V input range.

The 5 mA peak draws about 0.75 nJ a packet at vIN 0.40 V, so 50 uW runs near 66 kHz and a packet
pulls the 100 nF input capacitor down by about 19 mV.

Switches
--------

MN and MP are sized, as in the study, where the conduction energy of one packet equals the gate
energy. SKY130's 1.8 V devices have a lower on-resistance per width and a higher gate charge per
width than the study's, which puts MN near 800 um and MP near 900 um. MP and every PMOS of the
power stage and the detector use 0.18 um instead of the minimum 0.15 um, because the minimum
PMOS leaks 8.9 nA/um at the fast corner and 70 C, which alone would exceed the idle budget.

The gate chains sense the other switch's gate before turning their own on, so the dead time
follows the process instead of a fixed delay. A damping switch with a 2.9 kohm poly resistor
closes from LX to VIN between packets, so the ring of the inductor with the LX capacitance dies
out instead of clamping on the body diodes.

Control
-------

The study's controller is not given at transistor level. Here a hysteretic comparator starts
packets and an event-driven SystemVerilog sequencer, co-simulated in ngspice, runs them. The
sequencer starts exactly one packet each time it is armed, and it is armed while the comparator
output is low, after a reset, and after a holdoff of one on-time when the comparator is still
high at the end of a packet. No clock runs while the converter harvests.

The comparator's trip window sits about 3 mV above VREF, so the mean of vIN, which lies near the
upper trip point less half the droop of a packet, lands on VREF.

Trims
-----

The on-time has a 4-bit capacitor trim in 4.5% steps, centred on code 6 (the typical process
trims to code 7), because res_high_po and the MIM capacitor move by up to +31% and -21% together
across the process corners. The zero-current detector has a 4-bit offset trim with code 8 at
mid-scale, because 1 mV of offset is 0.27 mA of inductor current at MP's lowest resistance.

Bias
----

A weak-inversion beta multiplier with a 1.3 Mohm res_high_po resistor gives 50 nA references,
rising 13% from 27 to 70 C. Only the on-time threshold needs a term that follows temperature,
and it takes it from this current.

Layout
------

The power stage and the detector are each split into a drawn cell and a schematic cell, so that
the parts whose parasitics and matching decide the converter's figures are drawn first. The
drawn power stage (power_stage) holds MN and MP alone, and the gate chains, the break-before-make
sensing and the damping switch are in power_driver. The drawn detector (zcd) holds the bias
diode, the common-gate pair, its loads and footer, and the sense, hold and reference switches,
and the second stage, latches, sinks and trim are in zcd_decision. The schematic cells keep
their estimated wire loads until they are drawn.

MN (80 fingers of 10 um) and MP (90 fingers of 10 um) are finger arrays drawn by
layout/power_stage.py. MN sits in a p+ ring to VSS, and that ring sits inside an n+ ring to
VBAT whose side is shared with MP's own n+ ring, so a ring stands between the two switches and
collects the carriers that LX injects when it swings a diode drop beyond either rail. Sources
are strapped in the upper half of the fingers and drains in the lower half, by metal 2 straps
4.4 um wide, and LX leaves between the switches on a 4 um strap, about 1.1 mA a um at the 5 mA
peak. The detector's LX and VBAT pins are Kelvin taps on one drain and one source column of MP,
so they carry no switch current.

Magic extracts every finger as its own device. The netlist that the converter's benches
simulate keeps the extracted capacitance and merges the identical parallel fingers into one
instance with m and mult (tools/merge_fingers.py), which halves the CPU time of the harvest run
against the 170-device netlist and leaves its figures unchanged (86.98% against 86.93% for the
schematic, harvest, tt).
