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

The comparator's input pair is offset by its 60/56 width ratio, so that the mean of vIN, which
lies near the upper trip point less half the droop of a packet, lands on VREF (input regulation
budget, below).

Input regulation budget
-----------------------

The mean of vIN is the comparator's upper trip point plus the overshoot while fire rises, less
half the droop of one packet. The comparator is not trimmed, so its offset and mismatch go
straight into the mean, which must stay within 15 mV of VREF.

.. list-table:: Mean vIN and upper trip point (harvest bench, E, and hysteretic_mismatch bench, S, runs of 2026-12-23)
   :header-rows: 1

   * - corner
     - mean vIN against VREF (mV)
     - ripple (mV)
     - upper trip against VREF, mean of 20 samples (mV)
     - overshoot less half droop (mV)
   * - tt
     - -0.0
     - 19.0
     - 5.5
     - -5.5
   * - slow_cold
     - +1.3
     - 18.4
     - 6.1
     - -4.8
   * - fast_hot
     - -1.4
     - 19.8
     - 5.1
     - -6.5

The droop scales with the square of the peak current, so a peak current at either end of its
15% window (4.25 or 5.75 mA, against 4.87 to 5.18 mA in these runs) moves the last column to
between -8.8 and -2.6 mV. The upper trip point must therefore lie between -6.2 and +17.6 mV
from VREF. The mismatch row holds the mean and three sigma of 20 samples at each corner to
-4 and +17 mV (hysteretic_mismatch bench), and the runs gave -0.6 to +12.0 mV. The same figures
leave the mean of vIN between 9.4 mV below and 9.4 mV above VREF, so VREF itself must be within
5.5 mV of 0.40 V for the mean to stay inside the specification's 15 mV.

Trims
-----

The on-time has a 4-bit capacitor trim built, like the fixed part of CT, from one 72 fF unit
cell, so a step is 7.1% of CT at code 6 at every process. The trim is needed because res_high_po
and the MIM capacitor move by up to +31% and -21% together across the process corners, and at
27 C and 1.80 V it gives codes 6, 3 and 11 for the tt, ss and ff processes (on-time matching,
below). The zero-current detector has a 4-bit offset trim with code 8 at mid-scale, because
1 mV of offset is 0.27 mA of inductor current at MP's lowest resistance. Its nominal trim lands
on codes 8, 7 and 10 for the tt, ss and ff processes (zcd, no mismatch).

Bias
----

A weak-inversion beta multiplier with a 1.3 Mohm res_high_po resistor gives 50 nA references,
rising 13% from 27 to 70 C. Only the on-time threshold needs a term that follows temperature,
and it takes it from this current.

Time step
---------

The whole-converter run cannot afford the step that the packet benches use, so the step rule
is split. In the packet benches halving the step must move iL at MP turn-off (and the peak
current) by at most 0.05 mA, and the decision delay by at most 0.3 ns. The ontime bench caps the
step at 2 ns. The zcd bench caps it at 1 ns, and its runs without mismatch, the only ones that
print the decision delay, at 0.5 ns. The harvest bench caps the step at 5 ns and runs 420 us,
and its window runs from the third to the twenty-third rising edge of fire (20 packets).
Halving its cap must move the efficiency by at most 0.2 points and leave the packets per event
unchanged. ``make step_check`` runs each command bench at its step and at half of it, with
every deck of the bench scaled by SPICE_STEP_SCALE, and tools/step_check.py compares the two.
``make fine_harvest`` runs the harvest at a 2 ns cap (HARVEST_STEP_NS) at every corner.

The caps were set from the runs of 2026-12-22 below, on the extracted power stage and detector
front end. ``make step_check`` at the earlier caps (2 ns for zcd, 10 ns for harvest) failed:
halving moved the current at turn-off by 0.060 mA at tt and 0.052 mA at fast_hot, the decision
delay by up to 1.9 ns, and the efficiency at fast_hot by 0.22 points.

.. list-table:: Detector bench without mismatch at four caps (signoff sim with SPICE_STEP_SCALE)
   :header-rows: 1

   * - corner
     - cap (ns)
     - iL at MP turn-off (mA)
     - decision delay (ns)
   * - tt
     - 2, 1, 0.5
     - 0.23 to 0.26, 0.18 to 0.25, 0.18 to 0.24
     - 9.6 to 10.1, 11.4 to 11.5, 11.4 to 11.5
   * - slow_cold
     - 2, 1, 0.5, 0.25
     - 0.04 to 0.06, 0.01 to 0.03, 0.01 to 0.03, 0.01 to 0.03
     - 13.8 to 14.0, 14.8, 14.8 to 14.9, 14.8
   * - fast_hot
     - 2, 1, 0.5, 0.25
     - 0.47 to 0.53, 0.43 to 0.51, 0.41 to 0.48, 0.40 to 0.48
     - 7.5 to 7.8, 8.6 to 9.1, 9.3 to 9.4, 9.3 to 9.4

With the zcd bench at 1 ns and its nominal run at 0.5 ns, halving both moved the current at
turn-off by at most 0.028 mA and the decision delay by at most 0.05 ns at the three corners.

After the first stage's current doubled (Design failures, decision delay after the step
change) the zcd bench without mismatch was run again at its caps and at half of them: the
current at turn-off moved by at most 0.022 mA and the decision delay by at most 0.06 ns at
the three corners (9.75, 12.89 and 8.03 ns at half the cap).
``make step_check`` on the present design (tt and fast_hot, 1940 CPU seconds) passed every
rule: halving the step moved the harvest efficiency by at most 0.007 points with the same
packets per event, the current at turn-off by at most 0.027 mA, the decision delay by at most
0.027 ns and the peak current by at most 0.0012 mA. The efficiency tables below were made
before the detector change.

.. list-table:: Harvest bench efficiency (%) at four caps, trims at the zcd bench's own step
   :header-rows: 1

   * - corner
     - 10 ns
     - 5 ns
     - 2.5 ns
     - 2 ns (make fine_harvest)
   * - tt
     - 86.43
     - 86.46
     - 86.51
     - 86.52
   * - slow_cold
     - 88.19
     - 88.22
     - 88.24
     - 88.24
   * - fast_hot
     - 81.92
     - 82.14
     - 82.18
     - 82.19

Every run gave exactly one packet per event. The 10 ns and 2 ns runs trimmed the detector at
2 ns, and the 5 and 2.5 ns runs at 1 and 0.5 ns, all to the same codes. The range of the current
at MP turn-off in the harvest run still moves by up to 0.08 mA between 5 and 2.5 ns, so the
detector's figure of record comes from the zcd bench. The ontime bench moved the peak
current by at most 0.001 mA between 2 and 1 ns at tt and fast_hot.

The figures added on 2026-12-23 were checked the same way at one corner each, with every step
halved: the gate bench moved by 0.1% (tt and fast_hot), the on-time limit by 0.06 ns (tt), the
top-level bench's counts not at all (tt), the slow-ramp start-up by 0.4 us (tt), the idle current
by about 1 nA (fast_hot), the decision delay by at most 0.012 ns (fast_hot) and the peak current
by at most 0.0034 mA (tt). ``make step_check`` and ``make fine_harvest`` were not run again on
the present design.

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
detector front end with the detector's first stage at 96 times the reference and 18 early-trip
units, at the present step caps, and took 478 CPU seconds.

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
     - -0.01 to 0.47 mA at turn-off with codes 5 to 10, decision delay 8.72 to 12.78 ns;
       ff_rc_high's shortest dead-time case cannot reach 4.25 mA (4.72 mA at on-time code 0)
   * - switches at 1.6 V
     - RMN 1.04 to 1.13 ohm, RMP 4.6 to 5.4 ohm

No block stopped working at a crossing. The idle current at ff_hot_low and the on-time range at
ff_rc_high are recorded here and not kept as rows, because the specification's limits do not
cover those conditions.

On-time code one step either way
--------------------------------

``make ontime_step`` runs the harvest bench at every corner with the on-time code one step above
and below the trimmed code. In the run of 2026-12-22 on the extracted power stage and detector
front end, with the detector's first stage at 96 times the reference and 18 early-trip units,
at the present step caps (1449 CPU seconds), every run gave exactly one packet for each
comparator event, with a holdoff margin ratio of 0.60 (slow_cold, code 0) to 1.79 (fast_hot,
code 14) and efficiency 80.7 to 87.7%.

Detector yield
--------------

``make zcd_yield`` runs the zcd bench on 200 mismatch samples at fast_hot, the corner with the
widest untrimmed spread, and counts the samples that the trim cannot bring into the -0.4 to
+0.8 mA window. It was run on 2026-12-22 with ZCD_YIELD_JOBS=6 on the extracted front end, with
the detector's first stage at 96 times the reference and 18 early-trip units, at the present
step caps, and took 164 CPU minutes (9536 s user, 298 s system).

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Samples outside the window after trim, or without a value
     - 0 of 200
   * - Current at MP turn-off, trimmed (600 values)
     - -0.06 to 0.62 mA
   * - Current at MP turn-off at code 8, untrimmed
     - 0.02 to 1.91 mA, sigma 0.37 mA
   * - Detector codes
     - 5 to 14, six samples at code 14, none at 0 or 15
   * - On-time codes
     - 6 to 15, 64 samples at code 15

Every part trims into the window and every detector code has one code to spare, while the
on-time trim runs out for a third of the parts at fast_hot (Design failures, trim range used up
by mismatch). The run before the detector change (first stage at 48 times the reference, 23
early-trip units, 2 ns step cap) also found 0 of 200 outside, with an untrimmed sigma of
0.42 mA and two samples at detector code 15.

Loss model
----------

The model (harvester/model.py) follows the study's split of a packet's losses into conduction,
gate drive, control and quiescent parts (sections III.B and III.C). The model bench takes every
parameter from block runs at the corner, each through the corner's header and netlist, and
compares the model with the whole converter at 50 uW with the same codes. The fixed packet
keeps the first three parts the same at every cell power, so only the quiescent part, the idle
current over the packet period, moves the efficiency with the light.

The model reads 0.7 to 1.3 points above the transistors (model bench, tt, slow_cold and
fast_hot). The parts it leaves out are the body diodes' conduction through the dead times, the
LX capacitance's energy lost to the damping switch after each drain, and the logic's own charge.
Run at half of every step (SPICE_STEP_SCALE=0.5, signoff sim of the model bench at each
corner, 2026-12-22 and 2026-12-23, compared by tools/step_check.py against the runs at the full
step), the
difference moved from 1.10 to 1.04 points at tt, from 0.91 to 0.86 points at slow_cold and from
2.34 to 2.32 points at fast_hot, and the transistors' efficiency by at most 0.03 points.

Production trim
---------------

A tester cannot see the inductor current, so the production procedure (harvester/production.py,
described in the datasheet) trims from LX and the pins at 27 C and 1.80 V. The peak current
comes from the time LX sits low and the mean VIN over it, and the current left at MP's
turn-off from the volt-seconds of LX above VIN afterwards, which equal L times that current
whichever path then carries it. Each search starts at the mid-scale code, steps by the
predicted number of codes, then walks one code at a time until the target is passed.

``make production_trim`` ran on 2026-12-23 (30 mismatch samples at each process corner,
extracted power stage and detector front end, PRODUCTION_JOBS=8, 122 CPU minutes on a loaded
machine) on the present design. All 90 parts stayed inside both windows at 0 C and 1.60 V and at
70 C and 1.95 V, with on-time codes 2 to 12 and detector codes 1 to 14. The procedure's
estimates lay within 0.008 mA of the simulated peak current and 0.003 mA of the simulated
current at MP turn-off. The run before the ramp switch became a PMOS had one miss,
an ss part at 6.13 mA at 0 C and 1.60 V (Design failures, one production part at 6.13 mA).

Logic
-----

The sequencer keeps each state as the exclusive OR of flip-flops clocked by single events. go,
done and zero toggle one flip-flop each in turn, so energize, drain and packet (either of them)
are each the XOR of two flip-flops, and every switch command is at most two gates after an
event flip-flop. zcd_en and damp follow packet, so they do not move when done ends the
energize phase. busy, a packet or a holdoff, is a parity of flip-flops of its own, so the change
from drain to holdoff never passes through idle, and no decoded state can start a packet. The
on-time count of a holdoff is cleared by the done that ends the packet's energize phase.

The packet counter is clocked by the end of the drain, through a gate with RST_N, so zero
drives only the sequencer's three flip-flops and no clock tree. The serial port keeps the
command byte, the nine bits that CONTROL holds and one 16-bit reply register, 66 of the
logic's 110 flip-flops. The reply register samples the Gray-coded count on the falling SCLK
edge before the reply and converts it on the next one, so a metastable bit has a whole SCLK
period to settle, and it rotates through the reply, so a clear adds the reported count to the
base.

The flow (flow/) runs the stock OpenROAD flow on the logic top with ss, -40 C, 1.60 V as its slow
corner and ff, -40 C, 1.95 V as its fast one, and times the result at both temperatures of each
(ss and ff at -40 and 100 C) with a 5% derate, each slack being the worse of the two. Every event is a clock, so that
the 2 ns bound from done and zero to the switch commands is timed through the event
flip-flops, and paths between events are bounded by 5 ns with no hold check, because the
events share no time base. fire falling within 5 ns of done rising remains a race that no
timing check covers, as does the width of the self-timed go pulse.

Logic in the analog runs
------------------------

The logic stays a co-simulated model in the analog runs, because as transistors it would be
about thirty times the analog devices, but it carries its own delay and leakage at each corner.
The flow bench writes the routed netlist's SDF at five Liberty corners, and
harvester/logic_delay.py takes the longest path from an event (fire, done, zero, rst_n or the
enable flip-flop) to a switch command, through at most the event's own flip-flop. The
generated table tables/logic_delay.sp gives d_cosim's single output delay for each corner: the
slower of the two ss corners for slow_cold (6.27 ns, ss at -40 C), tt_025C_1v80 for tt
(2.76 ns) and the faster of the two ff corners for fast_hot (1.69 ns, ff at 100 C). The decks
choose it by supply (slow at and below 1.7 V, fast at and above 1.9 V), so a fast process at a
low supply gets the slow value, the longer delay. The row logic_delay_table fails when the
table and the flow disagree by more than 0.1 ns. The longest path at every corner is RST_N's
release to START, so the delay is pessimistic for the commands that follow done and zero.

The detector's decision no longer passes through the logic. ZERO opens MP in its own driver,
through a three-input nand of MP_ON, MN's gate sense and ZERO's inverse, and the sequencer
follows. ZERO stays latched until ARM falls, and MP's gate stays at VBAT after the turn-off at
all three corners, so the two cannot disagree into a packet. The driver's ZERO inverter has a
long, weak NMOS (0.42/0.8), because without the logic in the path the decision at fast_hot fell
below the 7 ns bound (Design failures, decision delay below 7 ns).

The idle figure counts the logic's leakage from transistor-level runs at the run's own corner.
tools/logic_leakage.py synthesizes the logic as the flow does, works out every cell's input
levels with the flip-flops at their reset values and the pins idle (RST_N high, fire, done,
zero, SCLK and SDI low, CS_N high), and writes the count of each cell type and input pattern
(tables/logic_cells.csv, 536 cells in 105 patterns) and a deck with one kit cell of each pattern
on its own supply (benches/logic_leakage.sp). The idle bench adds count times current. The
timing Liberty is no guide: it books 2.0 nA at ff_n40C_1v95 and 4275 nA at ff_100C_1v95. Fill,
tap and decap cells are not counted, because the kit's fill and tap cells hold no devices and
its decap cells leak below 0.1 fA each in these models, which have no gate leakage. Note that
the kit's two ngspice model sets disagree on the flip-flops' leakage: at ff, 70 C, 1.95 V a
dfrtp_1 leaks 0.13 nA with the combined corner models that signoff loads and 0.77 nA with the
older per-corner set, which would raise the fast_hot idle current by about 0.1 uA.

Every co-simulated run fails when d_cosim cannot load its library or warns, because ngspice
then runs on with the outputs at 0 and exits 0. The library is linked under a temporary name
and moved into place, and each run folder keeps its hash.

Top level
---------

circuits/harvester_top.sp is the IP as a chip uses it: exactly the datasheet's pins, with one
co-simulated instance of the whole logic top (serial port, packet counter and sequencer), whose
trims and EN reach the analog blocks through kit buffers. The top_level bench drives the pins at
10 MHz through 1 kohm with 2 ns edges. It first writes CONTROL with EN low and every trim bit
inverted (on-time code 9, detector code 7) and reads it back, because the codes of record at tt
equal CONTROL's reset value and would not show a trim bit that never moves. It then writes EN
with on-time code 6 and detector code 8, reads them back, harvests from the 50 uW cell for
86 us, clears EN and reads PACKETS through SDO, which must equal the packets counted from the
waveform. The trim nets are checked against both writes.

On-time matching
----------------

The peak current's mismatch came mostly from the force device against its tenfold copy
(1.5/1, 61 to 69% of a 9.4 to 10.6% sigma), so the trim range ran out for a third of the ff
parts. The force device and copy are now 6/4, the amplifier pair 36/0.15 and its mirror 1.26/6,
and the bias diode, tail and VTH copy are built from 2/4 units. The long copy gives up part of
its channel charge to OUT as it enters saturation when the ramp switch closes, which would dip
OUT by about 11 mV and cut iPK by a quarter. A 16.5/4 PMOS with its gate on OUT returns that
charge. Its source and drain swing from VSS to VBAT with START, so its channel forms at the
copy's own source-gate voltage and the charge it takes follows the copy's over process, supply,
temperature and vIN. The amplifier, with its unity gain near 60 kHz, cannot correct a step on
OUT within one on-time, but it integrates the step away over back-to-back cycles. Any step left
at START's rise would therefore make a packet that follows a holdoff at once differ from one
from idle. For the same reason a 2 um switch holds the copy's drain at VBAT while START is low,
so that the copy is back in its idle state within a few ns of the end of each cycle. With vIN
held at 0.50 V the packets after a holdoff peak within 0.6% of the first packet (back_to_back
bench). The ramp switch is a PMOS, because the NMOS switch lost its drive near VTH at 1.6 V and
0 C. The loop keeps 75.8 to 77.6 deg of phase margin (ontime_loop).

With the larger devices the peak current at code 6 spreads with a sigma of 3.5% at tt and 3.3%
at slow_cold (production trials, 30 parts, run before the charge return and the copy reset of
the previous paragraph), and the present production trim uses on-time codes 2 to 12. The trim unit is 72 fF, 7.1% of CT at code 6, with 8 fixed units, so
codes 0 and 15 give 0.57 and 1.64 times CT at code 6 and nominal parts trim to codes 3, 6 and 11
at the ss, tt and ff processes. Half a step is 5% at slow_cold, above the 2.5% budget line. The
window has room for it, since trimmed parts stay within -3.2 and +5.4% of 5 mA over vIN
(ontime bench) against the 15% window.

Energize has a limit of its own. A 10 nA bias unit switched by START charges 23 fF, and two
inverters then pull the comparator's output low, which raises DONE. It draws nothing between
packets, and with the cell collapsed it ends energize after 1.5 to 2.7 us (ontime_limit bench),
above the longest normal on-time (0.9 us at 5.75 mA and vIN 0.3 V).

Idle current
------------

The comparator's tail and sinks are split. About 77 nA of tail runs always, and 153 nA more
with twice the sinks is switched in at the drains while ZCD_EN or START is high, so the latch
keeps its ratios and hysteresis and fire still falls soon after a packet. START rises within
nanoseconds of fire, while the latch is still settling, so the decode is starved and switches
over 0.1 to 0.3 us, the tail turns on ahead of the sinks, and 0.4 pF on the tail takes the
charge of the busy device's drain. The output inverter is current-limited from the bias lines,
so its crowbar fell from 5.8 uA (tt) and 15.9 uA (fast_hot) to 0.2 and 0.33 uA peak. The
one-shot's logic PMOS are at l=0.18, which took 109 nA off the fast_hot idle current.

.. list-table:: Idle VBAT current with no packets (idle bench, E)
   :header-rows: 1

   * - Part
     - slow_cold
     - tt
     - fast_hot
   * - Analog blocks
     - 0.509 uA
     - 0.620 uA
     - 0.851 uA
   * - Logic leakage
     - 4.5 nA
     - 6.3 nA
     - 28.1 nA
   * - Total
     - 0.513 uA
     - 0.626 uA
     - 0.879 uA

Before these changes the same bench gave 0.668, 0.827 and 1.229 uA with no logic counted.

Planted faults
--------------

Five faults are planted as patches under tests/faults/, each a slip that a designer could make,
and each is caught in CI by the check named below.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - startup_cap_to_vbat
     - the bias start-up capacitor tied to VBAT
     - row bias_settled_current (startup bench)
   * - kelvin_tap_column
     - the detector's VBAT Kelvin tap taken one column early, on a drain of MP
     - LVS of the power stage
   * - mn_finger_count
     - MN drawn and written with 40 fingers of 10 um instead of 80
     - row mn_resistance (switches bench), 1.90 to 2.15 ohm against 1.6
   * - sequencer_clear_to_live_count
     - a count clear that moves the base to the live count, losing a packet that ends during
       the read
     - row sequencer_bench
   * - mp_chain_width
     - the last stage of the MP chain written with w=1400 for its 14 fingers instead of 140
     - row model_gate_drive (gate bench), 4.96 to 6.55 pF against 4.0

The gate bench takes the loss model's gate-drive parameter, the charge that both chains draw in
one packet, from the same run as the model bench, with a nominal packet's timing in place of
the corner's own (3.22, 3.42 and 3.75 pF over VBAT at slow_cold, tt and fast_hot). The plan's
loss budget gives the chains 13 pJ a packet at 1.80 V, which is the row's 4.0 pF. The chain-width
fault raises the charge by about 60% and fails it at every corner.

The MN fault moves the loss model. The model bench on the patched design at tt (signoff sim,
2026-12-23, outside CI) read RMN 1.90 ohm instead of 0.95, the Ohmic part 51.5 pJ instead of
47.2 and the gate-drive part 9.2 pJ instead of 11.3, so the model's efficiency fell from 86.9
to 86.5% and the transistors' from 85.8 to 85.4%. MN sits near the width where its conduction
and gate energies balance, so the efficiency hardly moves, and the model still agrees within
1.12 points. The switch resistance row is the check that catches it.
