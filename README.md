# Photovoltaic harvesting boost converter (SKY130)

This IP charges a 1.6 to 1.95 V battery from one on-chip N-well photovoltaic cell at 0.3 to 0.5 V
for a wearable skin-patch chip. It moves energy in fixed packets through an external 47 uH
inductor: MN energizes the inductor from the cell until its current reaches 5 mA, MP drains it
into the battery until the current returns to zero, and a hysteretic comparator starts one packet
each time the cell voltage rises above a 0.40 V target. The packet rate follows the cell power
(about 63 kHz at 50 uW) while the loss of each packet stays the same, so efficiency holds across
input power. Every block runs from the battery.

```
 cell, CIN ── VIN ──┬── L 47 uH, 5.6 ohm ── LX ──┬── power_stage ──── VBAT (battery)
                    │                            │   MN to VSS, MP to VBAT,
                    │                            │   damping switch LX to VIN
                    │                            │        ▲
                    │                            │        │ mn_on, mp_on, damp
 VREF ──── hysteretic ── fire ──────────► sequencer ──────┘
                    │                      ▲  │  ▲  │
                    └──────── ontime ─done─┘  │  │  │
                                 ▲            │  │  │
                                 └── start ───┘  │  │
                              zcd ──── zero ─────┘  │
              (LX against VBAT) ▲                   │
                                └─ zcd_en, zcd_arm ─┘
 bias ── nA references to hysteretic, ontime and zcd
```

## Results

Every figure below comes from the whole `signoff run` of the three configurations in signoff/
on a clean clone, as CI runs it (2026-12-23, SIGNOFF PASS for harvester, power_stage and
zcd). The sequencer and the packet counter are co-simulated through Verilator. The netlist
column tells what was simulated: E means that the drawn blocks in the bench (the power stage
and the detector front end) come from their extracted layout, capacitance only, and every other
block from its schematic, S means schematic alone, M the loss model with its parameters from
block runs (E) at the same corner, RTL the logic in Icarus and GL the routed logic with its
delays. The limits are the specification's, except the project's own rows marked P.

![Three packets at 50 uW](doc/harvest_tt.png)

The plot shows three packets of the harvest bench at tt from the run above (netlist E).

| figure | limit | tt | slow_cold | fast_hot | bench | netlist |
|---|---|---|---|---|---|---|
| net power into the battery at 50 uW | at least 30 uW | 42.7 uW | 43.9 uW | 40.2 uW | harvest | E |
| efficiency | at least 65% | 85.8% | 87.7% | 81.0% | harvest | E |
| cell power | 47.5 to 52.5 uW | 49.8 uW | 50.0 uW | 49.6 uW | harvest | E |
| mean vIN | 0.385 to 0.415 V | 0.3986 V | 0.3996 V | 0.3976 V | harvest | E |
| vIN ripple | at most 40 mV | 18.9 mV | 19.2 mV | 18.9 mV | harvest | E |
| packets per comparator event (20 events) | exactly 1 | 1 | 1 | 1 | harvest | E |
| holdoff margin over fire's falling delay (P) | at least 0.3 | 1.21 | 0.84 | 1.67 | harvest | E |
| peak current, vIN 0.3 to 0.5 V, on-time trimmed at 27 C | 4.25 to 5.75 mA | 4.88 to 5.10 mA | 4.81 to 5.08 mA | 4.92 to 5.13 mA | ontime | E |
| current at MP turn-off, trimmed at 27 C and 1.80 V, 30 samples | -0.4 to +0.8 mA | 0.09 to 0.32 mA | -0.10 to 0.14 mA | 0.13 to 0.59 mA | zcd | E |
| the same at mid-scale, untrimmed (stretch) | -0.4 to +0.8 mA | -0.45 to 0.75 mA, missed | -0.70 to 0.28 mA, missed | 0.02 to 1.41 mA, missed | zcd | E |
| decision delay, trip to MP's gate (P) | 7 to 13 ns | 9.76 ns | 12.88 ns | 8.03 to 8.04 ns | zcd | E |
| MN above 1.95 V and VBAT + 0.1 V at the handovers (P) | at most 2 ns | 0.74 ns | 0.75 ns | 0.93 ns | handover | E |
| idle VBAT current | at most 1.0 uA | 0.83 uA | | | idle | E |
| packets with vIN held below target (P) | 0 | 0 | 0 | 0 | idle | E |
| phase margin of the on-time amplifier | at least 45 deg | 76.7 deg | 76.6 deg | 77.4 deg | ontime_loop | S |
| bias settling after a 10 us VBAT ramp | at most 100 us | 18.9 us | 22.0 us | 16.3 us | startup | S |
| settled bias current against its design value (P) | at most 20% | 0.8% | 11.4% | 16.8% | startup | S |
| upper trip mean and 3 sigma against VREF, 20 samples (P) | -4 to +19 mV | 1.3 to 12.1 mV | 2.1 to 13.3 mV | 0.7 to 10.9 mV | hysteretic_mismatch | S |
| inductor emptied after RST_N in energize (P) | at most 150 ns | 72.5 ns | 73.6 ns | 75.1 ns | reset | E |
| packets while RST_N is held in a power-up (P) | 0 | 0 | 0 | 0 | powerup | E |
| longest MN conduction through power-up (P) | at most 1600 ns | 421 ns | 571 ns | 313 ns | powerup | E |
| model efficiency against the transistors at 50 uW | at most 3 points | 1.10 | 0.91 | 2.34 | model | M |
| model efficiency at 5 uW (stretch) | at least 50% | 60.1% | 69.3% | 40.2%, missed | model | M |
| sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | | sequencer | RTL |
| logic bench on the routed netlist, slow and fast (P) | 0 failures | 0 | | | flow | GL |
| logic routed: violations; setup and hold slack, slow; the same, fast | 0; at least 0 | 0; 0.110, 0.590 ns; 1.368, 0.182 ns | | | flow | |
| RMN, power stage alone (P) | at most 1.6 ohm | 1.01 ohm | 1.07 ohm | 0.95 ohm | switches | E |
| static trip at code 8, detector alone (P) | 0.8 to 7.0 mV | 4.57 mV | 5.82 mV | 3.97 mV | front | E |

The trim procedure of each run sets the on-time code at 27 C and 1.80 V for the corner's
process (codes 6, 1 and 13 at tt, slow_cold and fast_hot) and the detector code the same way
(8, 6 and 9 without mismatch). The power stage and the detector front end pass DRC in KLayout
and Magic, LVS in netgen and extraction. Each of the four planted faults is caught: the layout
fault (a Kelvin tap moved to the wrong column) fails LVS, the circuit fault with the bias
start-up capacitor tied to VBAT fails the settled bias current row, the circuit fault with MN
drawn and written at 40 fingers instead of 80 (RMN, a parameter of the model's Ohmic part,
doubles) fails the MN resistance row, and the logic fault (a count clear that drops a packet
ending during the read) fails the sequencer bench.

The datasheet (doc/datasheet.rst) gives the loss split at each corner, the production trim and
the share of parts it brings inside both windows, the noise estimates and the logic's timing.

`signoff run --release`, tried on each configuration on the CI clone (2026-12-23), ended
SIGNOFF PASS for all three: no locked row and no check is open. A release is still not cut,
because the project's own items below stand in signoff/pending, and the project cuts no
release while one does. These items are open:

* With mismatch the on-time trim runs out at both ends. In `make production_trim` 12 of 30 ff
  parts trim to code 15 and 5 of 30 ss parts to code 0, and one ss part peaks at 5.79 mA at
  0 C and 1.60 V, outside the window.
* The gate drivers and the detector's decision stages are simulated as schematic with
  estimated wire loads, because they are not drawn yet.

The untrimmed spread of the detector is 0.41 mA sigma at fast_hot (30 samples of the run
above), against the 0.35 mA planned. `make zcd_yield`, run apart from CI on 2026-12-22 on the
same design (200 samples at fast_hot, extracted front end, 164 CPU minutes), found no part that
the trim cannot bring into the window, a sigma of 0.37 mA, and detector codes 5 to 14.

In three runs the co-simulated sequencer lost one command, once with Icarus and twice with
Verilator, and the bench stopped. The same decks ran correctly when repeated, and the cause is
not found (doc/design_failures.rst, Benches). The packet, harvest and idle decks now give the
sequencer a reset edge inside the run. The fault has not been seen in the runs made since (three
whole CI runs, zcd_yield, step_check, crossings, ontime_step and production_trim), but it was
never reproduced, so that is no proof of a cure.

## CPU time

Each bench's CPU time is measured with /usr/bin/time around `signoff sim` of that bench at
all three corners, with the samples that its rows ask for, or around the bench's script for
the flow and the sequencer. The zcd and harvest benches were timed on the present detector,
the model, flow and sequencer benches on the present logic, and the others on an earlier
build, with the earlier detector, so the sum below is only a guide. The make targets outside
CI take about 70 CPU minutes (production_trim, estimated from one part) and 13 CPU seconds
(noise).

The whole of CI (`.ci/run` on a clean clone of b9fc191, with an empty HOME) took 114.9 CPU
minutes (6722 s user, 170 s system) and 19 min 19 s on 8 cores, so 2 cores need at least 58
minutes. The two runs before it, on the same design, took 116.9 and 117.6 CPU minutes. Earlier
runs moved by up to 15% from run to run on the same design.

| bench | what it runs | CPU (s) |
|---|---|---|
| zcd | detector trim and packets, 30 mismatch samples and one nominal run at each corner | 4256 |
| model | trims, block runs and the whole converter at 50 uW at each corner, and at 20 and 100 uW at tt | 1266 |
| harvest | whole converter, 390 us at each corner, with its own on-time and detector trims | 707 |
| flow | the logic through the stock OpenROAD flow, timing at slow and fast, and the logic bench on the routed netlist at both | 265 |
| powerup | VBAT ramp with RST_N held 200 us, then the first packets, at each corner | 177 |
| ontime | on-time trim and peak current at vIN 0.3, 0.4 and 0.5 V at each corner | 163 |
| reset | RST_N in energize and the restart, at each corner | 130 |
| hysteretic_mismatch | comparator trip points, 20 mismatch samples at each corner | 129 |
| idle | whole converter with vIN held below target, at each corner | 19 |
| handover | power stage and driver through one packet at a 0.05 ns step, at each corner | 13 |
| hysteretic | one packet's vIN waveform through the cell at slow_cold | 7 |
| startup | bias after a 10 us VBAT ramp, at each corner | 6 |
| ontime_loop | loop gain of the on-time amplifier, at each corner | 2 |
| sequencer | the logic's self-checking bench and reset test in Icarus | 7 |
| all benches of the converter's configuration | | 7148 (119.1 min) |
| signoff run of the power stage configuration | DRC, LVS, extraction, RMN and RMP at each corner, both planted faults | 22 |
| signoff run of the detector configuration | DRC, LVS, extraction, static trip at each corner | 46 |

## Blocks

| block | file | function |
|---|---|---|
| power_stage | circuits/power_stage.sp, layout/power_stage.py | MN (800 um) and MP (900 um) as finger arrays in guard rings, with Kelvin taps for the detector; drawn |
| power_driver | circuits/power_driver.sp | tapered gate chains with break-before-make sensed at the gates, damping switch from LX to VIN |
| ontime | circuits/ontime.sp | one-shot whose ramp current is 10 vIN/RT, so the peak current holds across vIN, with a 4-bit capacitor trim built from one unit cell |
| zcd | circuits/zcd.sp, layout/zcd.py | detector front end: common-gate pair of LX against VBAT through a sense replica of MP, common-centroid loads; drawn |
| zcd_decision | circuits/zcd_decision.sp | the detector's second stage, seen latch, blanking, early-trip sinks and 4-bit offset trim |
| hysteretic | circuits/hysteretic.sp | PMOS-input comparator with a cross-coupled load, firing packets when vIN rises above VREF |
| bias | circuits/bias.sp | weak-inversion beta multiplier with start-up, 50 nA references |
| harvester | circuits/harvester.sp | top level, with the sequencer as a d_cosim instance behind kit buffers |
| sequencer | rtl/sequencer.sv | event-driven packet sequencer with a holdoff of up to three on-times, no free-running clock |
| serial port | rtl/serial_port.sv | 24-bit frames that write the trims and EN and read or clear the packet count |
| packet counter | rtl/packet_counter.sv | 16-bit count of finished packets, with a Gray-coded copy for the port |
| logic top | rtl/harvester_logic.sv | the port, the counter and the sequencer; taken through the OpenROAD flow by flow/ |

![Power stage layout](doc/power_stage_layout.png)

![Detector front end layout](doc/zcd_layout.png)

The two layout plots are drawn from the GDS that `make layout` writes, by tools/plot_layout.py.

## Top-level pins

| pin | direction | function |
|---|---|---|
| VBAT | supply | battery, 1.6 to 1.95 V |
| VSS | supply | ground |
| VIN | input | cell and input capacitor, 0.3 to 0.5 V |
| LX | inout | switching node to the inductor |
| VREF | input | regulation target, 0.40 V |
| RST_N | input | resets the logic, opens both switches and closes the damping switch |
| SCLK, SDI, CS_N | input | serial port, mode 0, at most 10 MHz |
| SDO | output | serial port data |

RST_N must be held low for 200 us after VBAT reaches 1.6 V, so that the bias, the on-time
amplifier and its threshold have settled before the first packet. The register map and the
frame are in the datasheet (doc/datasheet.rst). The register's trims and EN are static while
packets run, so the analog benches drive those nets of circuits/harvester.sp as static inputs,
and only the sequencer and the packet counter are co-simulated.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45 with d_cosim and its vlnggen script, Verilator and a C++ compiler (the sequencer in
ngspice), Icarus Verilog (the logic's own benches), Yosys, OpenROAD and OpenROAD-flow-scripts
under `$FLOW_HOME` (the logic's flow), Magic, netgen and KLayout (called by signoff), and the
SKY130 PDK under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing
item is on the pending list (signoff/pending).

| command | what it does |
|---|---|
| `make harvest` | sets up, builds the sequencer, draws and extracts the drawn blocks and runs the whole converter at typical |
| `make test` | the same set-up, the Python tests and `signoff run` on each configuration in signoff/ |
| `make layout`, `make extract` | GDS of the drawn blocks under build/layout, and their extraction with parallel fingers merged |
| `make step_check`, `make fine_harvest` | each command bench at its step and at half of it, and the harvest at a 2 ns cap at every corner |
| `make ontime_step`, `make crossings` | the harvest with the on-time code one step off, and each block's shortest bench at the crossings of the ranges |
| `make zcd_yield` | 200 detector samples at fast_hot and the share that cannot be trimmed into the window |
| `make production_trim` | the production trim of 30 mismatch samples at each process corner, from LX alone, and each part's codes at both ends of temperature and supply |
| `make noise` | input-referred noise estimates of both comparators from .noise, schematic, at the three corners |
| `make flow` | the logic through the stock OpenROAD flow, its slack at slow and fast, and the gate-level bench |
| `make sequencer` | the sequencer's self-checking bench and reset test in Icarus |
| `make plots`, `make tables` | the figures in doc/ and the device tables in tables/ |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level |
| rtl/ | the sequencer, the serial port, the packet counter, the logic top and the co-simulation wrapper |
| flow/ | the stock OpenROAD flow's configuration, constraints and bench script |
| layout/ | gdstk scripts of the drawn blocks |
| tools/ | finger merging of extracted netlists, the step comparison and the plot scripts |
| benches/ | ngspice decks run by signoff, the block benches (blocks/) and the sequencer benches |
| harvester/ | the measurements and trim searches that the benches use, the loss model and the production trim |
| tables/ | gm/ID, current density, gain and inverter delay tables, with their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, and the planted faults (faults/) |
| doc/ | design notes, design review and design failures |
