# Photovoltaic harvesting boost converter (SKY130)

This IP charges a 1.6 to 1.95 V battery from a photovoltaic source at 0.3 to 0.5 V above VSS,
for a wearable skin-patch chip. The source must be floating or return to VSS, for example an
external cell. The specified on-chip N-well-in-substrate cell cannot be connected: its anode is
the substrate, so a lit cell holds its N-well 0.3 to 0.5 V below VSS, where MN's drain would
conduct more than the cell's whole photocurrent. That cell needs an inverting packet converter
referenced to the substrate, with the same control, which is not built yet (signoff/pending,
cell_converter).

The converter moves energy in fixed packets through an external 47 uH inductor: MN energizes the
inductor from the source until its current reaches 5 mA, MP drains it into the battery until
the current returns to zero, and a hysteretic comparator starts one packet each time the source
voltage rises above a 0.40 V target. The packet rate follows the source power (about 63 kHz at
50 uW) while the loss of each packet stays the same, so efficiency holds across input power.
Every block runs from the battery, and a serial port sets the trims and the enable and reads a
packet counter.

```
 cell, CIN ── VIN ──┬── L 47 uH, 5.6 ohm ── LX ──┬── power_stage ──── VBAT (battery)
                    │                            │   MN to VSS, MP to VBAT,
                    │                            │   damping switch LX to VIN
                    │                            │        ▲
                    │                            │        │ mn_on, mp_on, damp, zero
 VREF ──── hysteretic ── fire ──────────► sequencer ──────┘
                    │   ▲ busy             ▲  │  ▲  │
                    └───┴──── ontime ─done─┘  │  │  │
                                 ▲            │  │  │
                                 └── start ───┘  │  │
                              zcd ──── zero ─────┴──┼──► power_driver (MP off)
              (LX against VBAT) ▲                   │
                                └─ zcd_en, zcd_arm ─┘
 bias ── nA references to hysteretic, ontime and zcd
 SCLK, SDI, CS_N, SDO ── serial port ── trims, EN, packet count
```

## Results

Every figure below comes from `signoff sim` of each bench of signoff/harvester.toml at the three
corners, with the samples that its rows ask for (`make bench_times`, 2026-12-23), and from
`signoff run` of the power stage and detector configurations, on the design as committed here.
The harvest bench reached its time-out at tt and slow_cold under that run's load and was run
again alone. The whole `signoff run` of every configuration then ran in CI and gave the same
figures (see CPU time). The sequencer and the packet counter are co-simulated through Verilator with the routed logic's delay at each
corner. The netlist column tells what was simulated: E means that the drawn blocks in the bench
(the power stage and the detector front end) come from their extracted layout, capacitance
only, and every other block from its schematic, S means schematic alone, M the loss model with
its parameters from block runs (E) at the same corner, RTL the logic in Icarus and GL the routed
logic with its delays. The limits are the specification's, except the project's own rows
marked P.

![Three packets at 50 uW](doc/harvest_tt.png)

The plot shows three packets of the harvest bench at tt from the run above (netlist E).

| figure | limit | tt | slow_cold | fast_hot | bench | netlist |
|---|---|---|---|---|---|---|
| net power into the battery at 50 uW | at least 30 uW | 43.1 uW | 44.0 uW | 41.2 uW | harvest | E |
| efficiency | at least 65% | 86.2% | 87.9% | 82.8% | harvest | E |
| cell power | 47.5 to 52.5 uW | 50.0 uW | 50.1 uW | 49.7 uW | harvest | E |
| mean vIN | 0.385 to 0.415 V | 0.4001 V | 0.4003 V | 0.3990 V | harvest | E |
| vIN ripple | at most 40 mV | 18.6 mV | 20.7 mV | 18.9 mV | harvest | E |
| packets per comparator event (20 events) | exactly 1 | 1 | 1 | 1 | harvest | E |
| holdoff margin over fire's falling delay (P) | at least 0.3 | 0.88 | 0.75 | 1.38 | harvest | E |
| peak current, vIN 0.3 to 0.5 V, on-time trimmed at 27 C | 4.25 to 5.75 mA | 4.84 to 5.05 mA | 4.96 to 5.27 mA | 4.92 to 5.12 mA | ontime | E |
| the same for packets that follow a holdoff at once, vIN held at 0.50 V (P) | 4.25 to 5.75 mA | 5.07 mA | 5.27 to 5.28 mA | 5.17 mA | back_to_back | E |
| current at MP turn-off, trimmed at 27 C and 1.80 V, 30 samples | -0.4 to +0.8 mA | 0.10 to 0.33 mA | -0.10 to 0.19 mA | 0.12 to 0.57 mA | zcd | E |
| the same at mid-scale, untrimmed (stretch) | -0.4 to +0.8 mA | -0.53 to 0.99 mA, missed | -0.75 to 0.51 mA, missed | -0.10 to 1.64 mA, missed | zcd | E |
| decision delay, trip to MP's gate (P) | 7 to 13 ns | 9.06 to 9.10 ns | 12.26 to 12.30 ns | 7.30 ns | zcd | E |
| MN above 1.95 V and VBAT + 0.1 V at the handovers, MP opened after the current reverses (P) | at most 2 ns | 0.75 ns | 0.86 ns | 0.99 ns | handover | E |
| idle VBAT current, logic leakage included | at most 1.0 uA | 0.63 uA | | | idle | E |
| the same at fast_hot (P) | at most 1.0 uA | | | 0.88 uA | idle | E |
| packets with vIN held below target (P) | 0 | 0 | 0 | 0 | idle | E |
| phase margin of the on-time amplifier | at least 45 deg | 76.5 deg | 75.8 deg | 77.6 deg | ontime_loop | S |
| on-time limit with the cell collapsed (P) | 1100 to 3000 ns | 2056 ns | 2717 ns | 1491 ns | ontime_limit | S |
| bias settling after a 10 us VBAT ramp | at most 100 us | 18.9 us | 22.3 us | 16.3 us | startup | S |
| settled bias current against its design value (P) | at most 20% | 0.8% | 11.4% | 16.8% | startup | S |
| bias settling after the end of a 1 ms VBAT ramp (P) | at most 100 us | 0 us | 0 us | 0 us | startup_ramp | S |
| upper trip mean and 3 sigma against VREF, 20 samples (P) | -4 to +17 mV | -0.3 to 11.2 mV | 0.2 to 12.0 mV | -0.6 to 10.7 mV | hysteretic_mismatch | S |
| inductor emptied after RST_N in energize (P) | at most 150 ns | 74.3 ns | 78.8 ns | 75.8 ns | reset | E |
| packets while RST_N is held in a power-up (P) | 0 | 0 | 0 | 0 | powerup | E |
| longest MN conduction through power-up (P) | at most 1600 ns | 404 ns | 559 ns | 293 ns | powerup | E |
| model efficiency against the transistors at 50 uW | at most 3 points | 0.88 | 0.69 | 1.33 | model | M |
| model efficiency at 5 uW (stretch) | at least 50% | 66.8% | 73.8% | 53.2% | model | M |
| gate chains' charge a packet over VBAT (P) | at most 4.0 pF | 3.42 pF | 3.22 pF | 3.75 pF | gate | E |
| sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | | sequencer | RTL |
| top level: control read back wrong, packets before EN, count against waveform (P) | 0 | 0, 0, 0 | | | top_level | E |
| top level: packets harvested through the pins (P) | at least 4 | 6 | | | top_level | E |
| logic bench on the routed netlist, slow and fast (P) | 0 failures | 0 | | | flow | GL |
| violations left by the router | 0 | 0 | | | flow | |
| worst setup slack, slow and fast | at least 0 | 0.103 ns, 1.402 ns | | | flow | |
| worst hold slack, slow and fast | at least 0 | 0.597 ns, 0.190 ns | | | flow | |
| logic delay table against the flow (P) | at most 0.1 ns | 0.0004 ns | | | flow | |
| RMN, power stage alone (P) | at most 1.6 ohm | 0.95 ohm | 1.07 ohm | 1.01 ohm | switches | E |
| static trip at code 8, detector alone (P) | 0.8 to 7.0 mV | 4.57 mV | 5.82 mV | 3.97 mV | front | E |

The trim procedure of each run sets the on-time code at 27 C and 1.80 V for the corner's
process (codes 6, 3 and 11 at tt, slow_cold and fast_hot) and the detector code the same way
(8, 7 and 10 without mismatch). The logic's delay in the analog runs is 2.76, 6.27 and 1.69 ns
at tt, slow_cold and fast_hot, the longest event-to-switch path of the routed netlist at the
matching Liberty corner. The power stage and the detector front end pass DRC in KLayout and
Magic, LVS in netgen and extraction. Each of the five planted faults is caught: the layout fault
(a Kelvin tap moved to the wrong column) fails LVS, the circuit fault with the bias start-up
capacitor tied to VBAT fails the settled bias current row, the circuit fault with MN drawn and
written at 40 fingers instead of 80 fails the MN resistance row, the circuit fault with the MP
chain's last stage written ten times too wide fails the row on the loss model's gate-drive
charge, and the logic fault (a count clear that drops a packet ending during the read) fails
the sequencer bench.

The datasheet (doc/datasheet.rst) gives the loss split at each corner, the production trim and
the share of parts it brings inside both windows, the noise estimates, the logic's timing and
what the IP does not do yet.

`make production_trim` brought all 90 parts (30 mismatch samples at each process) inside both
windows at 0 C and 1.60 V and at 70 C and 1.95 V, with on-time codes 2 to 12 and detector codes
1 to 14 (2026-12-23, on the present design).

`signoff run --release` was not run on this design. A release is not cut while the project's
own items stand in signoff/pending:

* The inverting converter for the N-well cell, the battery monitor with its power-on reset, the
  cold start and power-point tracking are not built.
* The gate drivers and the detector's decision stages are simulated as schematic with
  estimated wire loads, because they are not drawn yet.

The untrimmed spread of the detector is 0.44 mA sigma at fast_hot (30 samples of the run
above), against the 0.35 mA planned, and the trim brings every sample inside the window with
detector codes 1 to 14. `make zcd_yield` ran on 2026-12-22 on the detector as it stood before
ZERO was taken into MP's driver (200 samples at fast_hot, 164 CPU minutes) and found no part that
the trim cannot bring into the window.

A co-simulated sequencer lost one command in three earlier runs. The runs now fail whenever the
library fails to load or d_cosim warns, and the library is never rewritten in place, which is
the likeliest cause found (doc/design_failures.rst, Benches).

## CPU time

The whole of CI (`.ci/run` on a clean clone of 65c78eb, with an empty HOME) took 209.3 CPU
minutes (12414 s user, 146 s system) and 35 min 24 s on 8 cores, against the project's budget of
160 CPU minutes (signoff/pending, ci_cpu_budget). It ended SIGNOFF PASS for harvester (47 of 47
spec items, faults 3 of 3), power_stage and zcd. An earlier run on f923bd1, the same design,
took 219.8 CPU minutes, and every figure that it shares with the bench runs below is the same to
the last digit. The plots come from that run. The machine's speed moved through the day: one
three-packet deck of the back_to_back bench, with the one-shot as it stood before its copy reset,
took 20.2, 25.2 and 18.2 CPU seconds alone at 17:38, 20:27 and 20:31 on the same netlist. The
back_to_back bench and the longer harvest run add about 7 CPU minutes of the rise from the 131
CPU minutes of the previous design's CI run, and the zcd bench takes about 70% of the whole.

Each bench's CPU time was measured with /usr/bin/time around `signoff sim` of that bench at the
three corners, with the samples that its rows ask for, or at one corner for the benches without
corners (`make bench_times` on this design, 2026-12-23, four benches at a time on 8 cores). The
machine was loaded well beyond its cores while they ran, and the times read high against a quiet
run. The harvest bench reached its time-out at tt and slow_cold in that load, so its time-out is
now 40 minutes, and it and the top_level bench (run there at every corner) were timed again
alone. The power stage and detector configurations were timed with `signoff run`. The make
targets outside CI take about 122 CPU minutes (production_trim, on a loaded machine) and 13 CPU
seconds (noise).

| bench | what it runs | CPU (s) |
|---|---|---|
| zcd | detector trim and packets, 30 mismatch samples and one nominal run at each corner | 9246 |
| model | trims, block runs and the whole converter at 50 uW at each corner, and at 20 and 100 uW at tt | 2988 |
| harvest | whole converter, 420 us at each corner, with its own on-time and detector trims | 1396 (alone) |
| flow | the logic through the stock OpenROAD flow, timing at five Liberty corners, and the logic bench on the routed netlist at slow and fast | 476 |
| powerup | VBAT ramp with RST_N held 200 us, then the first packets, at each corner | 550 |
| ontime | on-time trim and peak current at vIN 0.3, 0.4 and 0.5 V at each corner | 440 |
| reset | RST_N in energize and the restart, at each corner | 360 |
| hysteretic_mismatch | comparator trip points, 20 mismatch samples at each corner | 261 |
| idle | whole converter with vIN held below target, and the logic's cells, at each corner | 246 |
| back_to_back | on-time trim and three packets with vIN held at 0.50 V, at each corner | 227 |
| top_level | the top level through its pins at tt: serial writes, 86 us of harvest, the count read back | 141 (alone) |
| hysteretic | one packet's vIN waveform through the cell at each corner (slow_cold alone in CI) | 48 |
| handover | power stage and driver through one packet at a 0.05 ns step, at each corner | 17 |
| sequencer | the logic's self-checking bench and reset test in Icarus | 15 |
| gate | both gate chains through one packet, at each corner | 9 |
| startup | bias after a 10 us VBAT ramp, at each corner | 7 |
| ontime_limit | one-shot with the cell collapsed, at each corner | 6 |
| startup_ramp | bias after a 1 ms VBAT ramp, at each corner | 6 |
| ontime_loop | loop gain of the on-time amplifier, at each corner | 2 |
| signoff run of the power stage configuration | DRC, LVS, extraction, RMN at each corner, both planted faults | 21 |
| signoff run of the detector configuration | DRC, LVS, extraction, static trip at each corner | 71 |

## Blocks

| block | file | function |
|---|---|---|
| power_stage | circuits/power_stage.sp, layout/power_stage.py | MN (800 um) and MP (900 um) as finger arrays in guard rings, with Kelvin taps for the detector; drawn |
| power_driver | circuits/power_driver.sp | tapered gate chains with break-before-make sensed at the gates, ZERO opening MP directly, damping switch from LX to VIN |
| ontime | circuits/ontime.sp | one-shot whose ramp current is 10 vIN/RT, so the peak current holds across vIN, with a 4-bit capacitor trim built from one unit cell and a maximum on-time |
| zcd | circuits/zcd.sp, layout/zcd.py | detector front end: common-gate pair of LX against VBAT through a sense replica of MP, common-centroid loads; drawn |
| zcd_decision | circuits/zcd_decision.sp | the detector's second stage, seen latch, blanking, early-trip sinks and 4-bit offset trim |
| hysteretic | circuits/hysteretic.sp | PMOS-input comparator with a cross-coupled load, firing packets when vIN rises above VREF, with its tail raised while a packet or holdoff runs |
| bias | circuits/bias.sp | weak-inversion beta multiplier with start-up, 50 nA references |
| harvester_top | circuits/harvester_top.sp | the IP's top level with the datasheet's pins, the whole logic as one d_cosim instance |
| harvester | circuits/harvester.sp | analog level with the trims and EN as pins, the sequencer and counter as a d_cosim instance, used by most benches |
| sequencer | rtl/sequencer.sv | event-driven packet sequencer with a holdoff of up to three on-times, no free-running clock |
| serial port | rtl/serial_port.sv | 24-bit frames that write the trims and EN and read or clear the packet count |
| packet counter | rtl/packet_counter.sv | 16-bit count of finished packets, with a Gray-coded copy for the port |
| logic top | rtl/harvester_logic.sv | the port, the counter and the sequencer; taken through the OpenROAD flow by flow/ |

![Power stage layout](doc/power_stage_layout.png)

![Detector front end layout](doc/zcd_layout.png)

The two layout plots are drawn from the GDS that `make layout` writes, by tools/plot_layout.py.

## Top-level pins

circuits/harvester_top.sp has exactly these pins.

| pin | direction | function |
|---|---|---|
| VBAT | supply | battery, 1.6 to 1.95 V |
| VSS | supply | ground |
| VIN | input | source and input capacitor, 0.3 to 0.5 V above VSS |
| LX | inout | switching node to the inductor |
| VREF | input | regulation target, 0.40 V within 5.5 mV |
| RST_N | input | resets the logic, opens both switches and closes the damping switch |
| SCLK, SDI, CS_N | input | serial port, mode 0, at most 10 MHz |
| SDO | output | serial port data, driven at all times |

RST_N must be held low for 200 us after VBAT reaches 1.6 V, so that the bias, the on-time
amplifier and its threshold have settled before the first packet. EN is low after reset, and
the host must write the part's own trim codes before it sets EN. The register map and the frame
are in the datasheet (doc/datasheet.rst). The register's trims and EN are static while packets
run, so most benches drive those nets of circuits/harvester.sp as static inputs, and the
top_level bench runs the whole top level through its pins.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45 with d_cosim and its vlnggen script, Verilator and a C++ compiler (the logic in
ngspice), Icarus Verilog (the logic's own benches), Yosys, OpenROAD and OpenROAD-flow-scripts
under `$FLOW_HOME` (the logic's flow), Magic, netgen and KLayout (called by signoff), and the
SKY130 PDK under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failing item is on the pending list (signoff/pending).

| command | what it does |
|---|---|
| `make harvest` | sets up, builds the co-simulation libraries, draws and extracts the drawn blocks and runs the whole converter at typical |
| `make test` | the same set-up, the Python tests and `signoff run` on each configuration in signoff/ |
| `make layout`, `make extract` | GDS of the drawn blocks under build/layout, and their extraction with parallel fingers merged |
| `make step_check`, `make fine_harvest` | each command bench at its step and at half of it, and the harvest at a 2 ns cap at every corner |
| `make ontime_step`, `make crossings` | the harvest with the on-time code one step off, and each block's shortest bench at the crossings of the ranges |
| `make zcd_yield` | 200 detector samples at fast_hot and the share that cannot be trimmed into the window |
| `make production_trim` | the production trim of 30 mismatch samples at each process corner, from LX alone, and each part's codes at both ends of temperature and supply |
| `make reset_codes` | one packet with CONTROL's reset codes at each corner, for the datasheet's power-up section |
| `make bench_times` | each bench of the converter's configuration at the three corners under /usr/bin/time, for the CPU table |
| `make noise` | input-referred noise estimates of both comparators from .noise, schematic, at the three corners |
| `make flow` | the logic through the stock OpenROAD flow, its slack at slow and fast, the event-to-switch delays and the gate-level bench |
| `make logic_delay` | the analog runs' logic delay table (tables/logic_delay.sp) from the last `make flow` |
| `make logic_leakage` | the logic's cell counts in their reset state and the leakage deck of the idle bench, from a synthesis of the logic |
| `make sequencer` | the sequencer's self-checking bench and reset test in Icarus |
| `make plots`, `make tables` | the figures in doc/ and the device tables in tables/ |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the analog level and the top level |
| rtl/ | the sequencer, the serial port, the packet counter, the logic top and the co-simulation wrappers |
| flow/ | the stock OpenROAD flow's configuration, constraints and bench script |
| layout/ | gdstk scripts of the drawn blocks |
| tools/ | finger merging of extracted netlists, the logic's leakage tables, the step comparison, the bench timer and the plot scripts |
| benches/ | ngspice decks run by signoff, the block benches (blocks/) and the sequencer benches |
| harvester/ | the measurements and trim searches that the benches use, the logic delay table, the loss model and the production trim |
| tables/ | gm/ID, current density, gain and inverter delay tables, the logic's delay and cell tables, with their generators |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, their inputs (cases/) and recorded runs (fixtures/), and the planted faults (faults/) |
| doc/ | datasheet, design notes, design review and design failures |
