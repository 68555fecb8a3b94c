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
output is low and after a reset. When the comparator is still high at the end of a packet, a
holdoff of up to three on-times, timed by the one-shot, follows, and it ends early when the
comparator falls, which is the normal case. No clock runs while the converter harvests. In
ngspice the sequencer runs through Verilator.

The comparator's trip window sits about 3 mV above VREF, so the mean of vIN, which lies near the
upper trip point less half the droop of a packet, lands on VREF.

Input regulation budget
-----------------------

The mean of vIN is the comparator's upper trip point plus the overshoot while fire rises, less
half the droop of one packet. The comparator is not trimmed, so its offset and mismatch go
straight into the mean, which must stay within 15 mV of VREF.

.. list-table:: Mean vIN and upper trip point (harvest and hysteretic benches, schematic)
   :header-rows: 1

   * - corner
     - mean vIN against VREF (mV)
     - ripple (mV)
     - upper trip against VREF (mV)
     - overshoot less half droop (mV)
   * - tt
     - -1.3
     - 18.9
     - 6.3
     - -7.6
   * - slow_cold
     - -0.7
     - 20.0
     - 7.3
     - -8.0
   * - fast_hot
     - -2.7
     - 19.5
     - 5.4
     - -8.0

The droop scales with the square of the peak current, so a peak current at either end of its
15% window (4.25 or 5.75 mA, against about 5.1 mA in these runs) moves the last column to
between -10.8 and -4.9 mV. The upper trip point must therefore lie between -4.2 and +19.9 mV
from VREF. The mismatch row holds the mean and three sigma of 20 samples at each corner to
-4 and +19 mV (hysteretic_mismatch bench). At tt the 20 samples gave an upper trip point of
2.6 to 9.9 mV with a sigma of 1.8 mV, so the three-sigma span is 1.3 to 12.1 mV.

Trims
-----

The on-time has a 4-bit capacitor trim built, like the fixed part of CT, from one 47.8 fF unit
cell, so a step is 5% of CT at code 6 at every process. The trim is needed because res_high_po
and the MIM capacitor move by up to +31% and -21% together across the process corners, and at
27 C and 1.80 V it gives codes 6, 1 and 13 for the tt, ss and ff processes. The zero-current detector has a 4-bit
offset trim with code 8 at mid-scale, because 1 mV of offset is 0.27 mA of inductor current at
MP's lowest resistance. Its nominal trim lands on codes 7, 5 and 9 for the tt, ss and ff
processes (zcd, no mismatch).

Bias
----

A weak-inversion beta multiplier with a 1.3 Mohm res_high_po resistor gives 50 nA references,
rising 13% from 27 to 70 C. Only the on-time threshold needs a term that follows temperature,
and it takes it from this current.

Time step
---------

The whole-converter run cannot afford the step that the packet benches use, so the step rule
is split. The zcd and ontime benches keep a 2 ns cap, at which halving the step must move iL at
MP turn-off (and the peak current) by at most 0.05 mA. The harvest bench caps the step at 10 ns
and runs 390 us, and its window runs from the third to the twenty-third rising edge of fire (20
packets). Halving its cap must move the efficiency by at most 0.2 points and leave the packets
per event unchanged. ``make step_check`` runs each command bench at its step and at half of it,
with every deck of the bench scaled by SPICE_STEP_SCALE, and tools/step_check.py compares the
two. ``make fine_harvest`` runs the harvest at a 2 ns cap (HARVEST_STEP_NS) at every corner,
with the trims at their own step.

.. list-table:: Harvest bench at its step and at half of it (make step_check, the same codes from the trims at both steps)
   :header-rows: 1

   * - corner
     - cap (ns)
     - codes (on-time, detector)
     - efficiency (%)
     - packets per event
     - iL at MP turn-off (mA)
     - CPU (s)
   * - tt
     - 10
     - 7, 8
     - 87.19
     - 1
     - 0.05 to 0.32
     - 197
   * - tt
     - 5
     - 7, 8
     - 87.21
     - 1
     - 0.08 to 0.21
     - 245
   * - fast_hot
     - 10
     - 15, 8
     - 82.92
     - 1
     - 0.31 to 0.59
     - 213
   * - fast_hot
     - 5
     - 15, 8
     - 83.02
     - 1
     - 0.34 to 0.49
     - 277
   * - slow_cold
     - 10
     - 2, 7
     - 88.38
     - 1
     - -0.46 to -0.23
     - 189

Halving the 10 ns cap moved the efficiency by 0.01 points at tt and 0.11 points at fast_hot.
The CPU times are for the whole bench, and the two trims take about 90 s of each. A 20 ns cap
misses the rule: with codes 6 and 8 at tt the efficiency was 86.91, 87.18 and 87.28% at 20, 10
and 5 ns (CPU 0.20, 0.26 and 0.39 s a simulated microsecond). The current at MP turn-off still
moves by up to 0.1 mA between 10 and 5 ns, so the harvest run's currents are not the detector's
figure of record, which comes from the zcd bench.

.. list-table:: Harvest bench at a 2 ns cap (make fine_harvest, trims at their own step)
   :header-rows: 1

   * - corner
     - codes (on-time, detector)
     - efficiency (%)
     - change from the 10 ns run (points)
     - packets per event
     - iL at MP turn-off (mA)
     - CPU (s)
   * - tt
     - 7, 8
     - 87.23
     - +0.04
     - 1
     - 0.10 to 0.15
     - 373
   * - slow_cold
     - 2, 7
     - 88.27
     - -0.11
     - 1
     - -0.44 to -0.40
     - 344
   * - fast_hot
     - 15, 8
     - 83.05
     - +0.13
     - 1
     - 0.35 to 0.41
     - 395

Every row of the harvest bench gave the same verdict at 2 ns as at 10 ns, except that iL at MP
turn-off at slow_cold moved below -0.4 mA at the fine step. The on-time code at fast_hot is 15,
the end of its range. MN's drain-source voltage is above 1.95 V for 137 to 144 ns a packet at
fast_hot at both steps, because the battery there is itself at 1.95 V and LX sits above it while
MP conducts.

.. list-table:: Packet benches at a 2 ns cap and at 1 ns (make step_check, nominal parts)
   :header-rows: 1

   * - bench
     - corner
     - code
     - largest change (mA)
     - CPU at 2 ns and 1 ns (s)
   * - zcd (iL at MP turn-off, trimmed and mid-scale)
     - tt
     - 8
     - 0.022
     - 71, 100
   * - zcd
     - fast_hot
     - 15
     - 0.003
     - 94, 133
   * - ontime (peak current at vIN 0.3, 0.4 and 0.5 V)
     - tt
     - 7
     - 0.001
     - 38, 59 for each vIN
   * - ontime
     - fast_hot
     - 15
     - 0.001
     - 50, 70 for each vIN

Both packet benches meet the 0.05 mA rule at their 2 ns cap.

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

Crossings
---------

``make crossings`` runs each block's shortest bench once at four crossings of the ranges: ss at
1.6 V and 0 C with typical passives (ss_cold_low), ff at 1.6 V and 70 C with low passives
(ff_hot_low), ff at 1.95 V and 70 C with high passives (ff_rc_high) and ss at 1.6 V and 0 C with
low passives (ss_rc_low). The run of 2026-12-22 was made on the extracted power stage and
detector front end as they are now, and took 335 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Result at the crossings
   * - startup
     - settles in 16.1 to 21.7 us; settled current within 1.3 to 19.6% of its design value
   * - ontime_loop
     - phase margin 75.7 to 78.3 deg
   * - hysteretic
     - one packet an event at every crossing
   * - idle
     - no packet; 0.76 to 1.11 uA, above 1.0 uA at ff_hot_low (the specification gives the
       idle current at typical and 27 C only)
   * - ontime, vIN 0.3 and 0.5 V
     - 4.80 to 5.13 mA; ff_rc_high trims to code 1, one code from the end of the range
   * - zcd, no mismatch
     - -0.01 to 0.44 mA at turn-off, decision delay 9.95 to 12.77 ns; ff_rc_high trims the
       detector to code 4 and its shortest dead-time case cannot reach 4.25 mA (4.72 mA at
       on-time code 0)
   * - switches at 1.6 V
     - RMN 1.04 to 1.13 ohm, RMP 4.6 to 5.4 ohm

No block stopped working at a crossing. The idle current at ff_hot_low and the on-time range at
ff_rc_high are recorded here and not kept as rows, because the specification's limits do not
cover those conditions.

On-time code one step either way
--------------------------------

``make ontime_step`` runs the harvest bench at every corner with the on-time code one step above
and below the trimmed code. In the run of 2026-12-22 on the extracted power stage and detector
front end (887 CPU seconds) every run gave exactly one packet for each comparator event, with a
holdoff margin ratio of 0.59 (slow_cold, code 0) to 1.79 (fast_hot, code 14) and efficiency
81.5 to 88.2%.

Detector yield
--------------

``make zcd_yield`` runs the zcd bench on 200 mismatch samples at fast_hot, the corner with the
widest untrimmed spread, and counts the samples that the trim cannot bring into the -0.4 to
+0.8 mA window. It was run on 2026-12-22 with ZCD_YIELD_JOBS=4 on the extracted front end, and
took about 90 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Samples outside the window after trim, or without a value
     - 0 of 200
   * - Current at MP turn-off, trimmed (600 values)
     - 0.14 to 0.67 mA
   * - Current at MP turn-off at code 8, untrimmed
     - -0.25 to 2.21 mA, sigma 0.42 mA
   * - Detector codes
     - 3 to 15, two samples at code 15
   * - On-time codes
     - 6 to 15, 64 samples at code 15

Every part trims into the window, but two samples in 200 sit at the last detector code with no
code to spare, and the on-time trim runs out for a third of the parts at fast_hot.
