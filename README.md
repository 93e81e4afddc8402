# topqcal

topqcal is a self-calibrating charge readout channel for one silicon PIN pad of a satellite particle spectrometer,
on SKY130 at 1.8 V. A folded-cascode charge-sensitive amplifier (CSA) with an NMOS input device integrates the
detector charge on a MIM capacitor, and a feedback MOS held in saturation at the detector leakage by a slow leakage
loop discharges it. A CR-RC shaper with an lvt source follower turns the step into a peaked pulse for the channel's
ADC, 2 us with tsel low and 1 us with tsel high. At power-up the SystemVerilog logic first sets a 4-bit shaping-time
code against the clock with a replica of the shaper's time constant (tautrim), then drives a 6-bit trim DAC by
successive approximation until a StrongARM comparator finds the shaper baseline on the 0.6 V reference. A
threshold-voltage current reference biases every block.

```
 detector                                        tcode[3:0], tsel_q                        out -> ADC (2 pF)
 20 pF, 1 nA          +---------------------+ csa_out +-----v----------------+ |
   +------- in ------>| csa                 |-------->| shaper               |-+-------------+
                      | input cascode, C_f, |         | C_d, R_d to v_b,     |   ^           |
                      | M_f and its leakage |         | R_i, C_i, lvt SF,    |   | trim      |
                      | loop, reset switch  |         | R_ls, v_b servo,     |  +---------+  |
                      +---^--------^--------+         | R_d shunt (cmp_en);  |  | trimdac |  |
                  csa_rst |        | bias             | R_d, R_i switched    |  | 6 bit + |  |
                          |  +-----+------------+     +----------^-----------+  | half LSB|  |
                          |  | vtref            |----------------+-------------+----^----+  |
                          |  | V_GS/R, start-up |--------+------------+             |       |
                          |  +------------------+        | bias       | bias        |       |
                          |              vref 0.6 V ---->+----------+ |  trim[5:0]  |       |
                          |              clk 50 kHz ---->| comparator|-+-------------+-------+
                          |                              | preamp,   |  comp        |
                          |                              | StrongARM,|              |
                          |                              | NOR latch |              |
                          |                              +-----+-----+              |
                          |   tcode[3:0], tau_en, done   +-----+-----+              |
                          |  --------------------------->| tautrim   |  tcmp        |
                          |                              | replica   |-----------+  |
                          |                              | R_i C, 2nd|           |  |
                          |                              | comparator|           |  |
                          |                              +-----------+           |  |
                          |                                                 +----+--+-------+
                          +------------------------------------------------>| topqcal_logic |<- clk, rst_n, tsel
                                                                            | (SV, d_cosim) |-> done
                                                                            +---------------+
```

## Results

The CSA core is drawn (layout/csa.tcl, 63,497 um2, DRC clean in KLayout and Magic, LVS matched), and every figure
below simulates its extraction (capacitance only), with the other blocks as schematic with estimated wire loads.
The figures at the five locked corners come from the last clean-clone CI run (`.ci/run`, which runs `make test`) on
this revision; the whole channel in the 1 us mode and the six other crossings come from the crossing record (`make
record-crossings`, records/crossings.txt, also on this revision), which runs the same benches in both modes.
Typical is tt, 1.80 V, 27 C. slow_cold is ss, 1.71 V, -20 C with high R and C, fast_hot is ff, 1.89 V, 60 C with
low R and C. slow_cold_lowrc (ss, 1.71 V, -20 C, low R and C) and fast_hot_highrc (ff, 1.89 V, 60 C, high R and C)
are the two worst crossings of passives against transistors. The pulse, linearity, noise and loop benches first run
the shaping-time search at their corner and then measure at the code it finds; the channel bench runs both
searches.

2 us mode (tsel low):

| Row | Limit | tt | slow_cold | fast_hot | slow_cold_lowrc | fast_hot_highrc | Status | Bench |
|---|---|---|---|---|---|---|---|---|
| Shaping-time code found |  | 5 | 2 | 8 | 11 | 0 |  |  |
| Peak for 150,000 e-, whole channel after trim (mV) | 285 to 315 at tt, 240 to 360 | 295.8 | 268.0 | 320.9 | 316.3 | 269.8 | met | channel |
| INL, 3,000 to 150,000 e- (% of 300 mV) | at most 1 | 0.40 | 0.41 | 0.41 | 0.82 | 0.26 | met | linearity |
| Peaking time (us) | 1.6 to 2.6; own 1.85 to 2.25 | 2.01 | 1.92 | 2.05 | 1.93 | 2.07 | met | pulse |
| ENC, 20 pF and 1 nA, estimate from .noise (e- rms) | at most 1000 (stretch 600 at tt) | 637 | 605 | 659 | 583 | 680 | met; stretch missed | enc |
| Baseline error 24 cycles after reset, whole channel (mV) | at most 6 | 1.03 | 0.59 | 1.26 | 1.11 | 1.23 | met | channel |
| Offset before trim, mid code (mV) | quoted | -15.0 | -27.5 | -3.9 | -27.8 | -5.2 | quoted | channel |
| Offset after trim (mV) | quoted | -1.03 | +0.59 | +1.26 | +1.11 | -1.23 | quoted | channel |
| Trim code |  | 28 | 25 | 30 | 25 | 31 |  | channel |
| CSA loop phase margin with 20 pF (deg) | at least 55 | 99.9 | 98.7 | 101.9 | 99.9 | 100.1 | met | loop |
| CSA loop phase margin in reset with 20 pF (deg), own row | at least 55 | 91.0 | 88.2 | 92.7 | 91.0 | 90.8 | met | loop_reset |
| Supply power after calibration, from a transient (mW) | at most 1.2 at tt | 0.866 | 0.801 | 0.971 | 1.068 | 0.711 | met | channel |
| Distance from baseline 25 us after full scale (mV) | stretch, at most 3 | 53.2 | 49.6 | 50.9 | 41.5 | 56.4 | stretch missed | pulse |
| Replica time constant against its target (%), own row | -7 to +1.5 | -3.1 | -4.7 | -4.8 | -5.4 | -3.1 | met | tautrim |

1 us mode (tsel high):

| Row | Limit | tt | slow_cold | fast_hot | slow_cold_lowrc | fast_hot_highrc | Status | Bench |
|---|---|---|---|---|---|---|---|---|
| Peak for 150,000 e-, whole channel after trim (mV) |  | 289.6 | 264.7 | 310.8 | 312.5 | 259.9 |  | channel, crossing record |
| INL (% of 300 mV), own row | at most 1 | 0.32 | 0.30 | 0.35 | 0.82 | 0.15 | met | linearity |
| Peaking time (us), own row | 0.8 to 1.3 | 1.03 | 0.98 | 1.06 | 0.91 | 1.14 | met | pulse |
| ENC, estimate from .noise (e- rms), own row | at most 1000 | 572 | 540 | 591 | 515 | 619 | met | enc |
| Baseline error, whole channel (mV) | at most 6 | 1.20 | 0.45 | 0.80 | 1.04 | 1.50 | met | channel, crossing record |
| Distance from baseline 12.5 us after full scale (mV) | stretch, at most 3 | 46.6 | 43.5 | 45.6 | 41.3 | 47.2 | stretch missed | pulse |


Over all eleven corners of the crossing record (the five locked ones, ss cold and ff hot at 1.71 V, ff hot at 1.71
V with low R and C, ss hot at 1.71 V with high R and C, and tt with high and with low R and C), with tsel low, the
channel bench peaks at 1.905 to 2.049 us (the pulse bench at 1.916 to 2.074 us), INL is at most 0.82%, ENC 583 to
683 e-, the baseline error at most 2.15 mV, and the phase margin 98.7 to 102.2 degrees and 88.2 to 92.7 degrees in
reset. With tsel high the channel peaks at 0.914 to 1.121 us. The 1 us mode misses the 0.95 us that the record aims
at by 0.036 us at slow_cold_lowrc (its own row, 0.8 to 1.3 us, is met), and the reset-loop run at fast_hot_highrc
with tsel high finds no unity crossing and prints no figure (a listed miss of the record). At the five locked
corners the record and the CI run print the same figures. The real-number model (model/), the logic's self-checking
bench and Icarus reset test (benches/logic/) and the OpenROAD flow of topqcal_logic (flow/) are command benches of
`make test`; their figures are in the datasheet (doc/datasheet.md). Stretch rows gate nothing and are printed as
measured.

Review records, on the extracted CSA with the other blocks as schematic, from the make target named (the text of
each run is in records/; misses are kept as printed). The records marked "previous revision" were made before the
shaping-time trim and have not been rerun on this revision; the blocks they exercise are the same except for the
switched resistors in the shaper.

| Record | Corners | Result | Run |
|---|---|---|---|
| Every block's shortest bench at the crossings, both modes | five locked corners and six crossings | tables above | `make record-crossings` |
| Channel with rst_n low for a long time | tt | 1 ms: tcode 5, trim 28, 1.03 mV after trim, csa_out within 1 mV of its final value 458 us after rst_n rises (the settling measure now works from either side); 10 ms: the run did not finish within 90 minutes (listed miss) | `make record-longreset` |
| Reference core loop | five locked corners | 51.8 to 72.4 deg, gain margin 5.9 to 12.4 dB | `make record-vtref-loop` |
| Baseline servo loop | five locked corners, search off and on | 91.2 to 101.5 deg; the bench's copy check reads 7e-9 mV or less | `make record-servo` |
| Search with and without the CSA | five locked corners | previous revision: same codes on both | `make record-settle` |
| Supply steps in 1 us after calibration, 10 mV both ways and to 1.71 V and 1.89 V, each with its step back | tt, slow_cold, fast_hot | 10 mV steps: at most 1.77 mV from vref; tt, to either end of the range: 4.77 mV; the 180 mV steps across the whole range at the extreme corners: 6.64 mV (slow_cold, up) and 7.64 mV (fast_hot, down), a listed miss of the 6 mV baseline window | `make record-supplystep` |
| Leakage steps of 2% (20 pA), both signs | five locked corners | previous revision: leakage loop 61.8 to 73.0 deg | `make record-leakstep` |
| Power-up over 4 ms from 10 us and 1 ms ramps | tt, slow_cold, fast_hot | previous revision: same code and baseline for both ramps | `make record-powerup` |
| M_f, its replica and preset, 20 mismatch samples | tt | previous revision: peak 294.7 to 298.5 mV | `make record-mfseeds` |
| Over-range and full-scale return | slow_cold; tt, slow_cold, fast_hot | previous revision: out within 3 mV after 151 to 222 us | `make record-overrange` |
| Two full-scale pulses 100 us apart | tt, slow_cold, fast_hot | previous revision: second pulse starts 65 to 66 mV low | `make record-doublepulse` |
| Loop gain at three csa_out levels | tt, slow_cold, fast_hot | previous revision: 15.0 to 17.2 dB at 50 kHz | `make record-loopgain` |
| Comparator block, offset, and on the real out network | five, tt, three corners | previous revision: trip point within 0.001 mV, 3 sigma 1.36 mV | `make record-comparator-block`, `-offset`, `make record-comparator` |
| Trim case and DAC sweep | tt; tt, slow_cold, fast_hot | previous revision: +0.40 LSB; LSB 175 to 176 nA, monotonic | `make record-trimcase`, `make record-trimdac` |
| ENC against detector capacitance | five locked corners | previous revision, 2 us mode only | `make record-enc-cdet` |

![CSA core as drawn](doc/csa_layout.png)
![Channel at tt](doc/channel_tt.png)
![Pulse at the locked corners, 2 us mode](doc/pulse_corners.png)
![Pulse at the locked corners, 1 us mode](doc/pulse_corners_1us.png)
![ENC against detector capacitance](doc/enc_cdet.png)

The layout plot is drawn by layout/png.py (`make layout-png`), the others by doc/plots.py (`make plots`) through
ImageMagick, from the runs of `make test` and records/enc_cdet.txt.

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | one supply for every block |
| in | analog in | about 0.58 V, DC coupled | detector node; the leakage leaves it |
| out | analog out | baseline on vref after trim, +300 mV full scale | shaped pulse for the ADC (2 pF) |
| vref | analog in | 0.6 V | baseline reference, gate loads only |
| clk | digital in | 50 kHz, 0 to vdd | search and comparator clock |
| rst_n | digital in | low during power-up | resets the CSA and starts both searches |
| tsel | digital in | static, 0 to vdd | low: 2 us peaking; high: 1 us. Latched while rst_n is low, so a change of mode takes a new calibration |
| done | digital out | high after calibration | codes frozen, both comparators and the replica off, half-LSB cell on |

The SPICE top `spice/topqcal.spice` holds the analog blocks. topqcal_logic (`rtl/topqcal_logic.sv`, with one file in
rtl/ for the reset and wait, the shaping-time search and the baseline search) owns rst_n, tsel and done and drives
trim[5:0], tcode[3:0], tsel_q, cmp_en, tau_en, csa_rst and done into it; comp and tcmp come back. The benches run the
logic through ngspice's d_cosim with a library built by Verilator (`ngspice vlnggen`).

## Use

Two commands, from the repository root:

    make channel    # the whole channel at typical: supply ramp, both searches, then a 150,000 electron pulse
    make test       # signoff run on every configuration in signoff/, then the pending list

`make logic` runs the logic's bench and reset test in Icarus, `make flow` takes topqcal_logic through the OpenROAD
flow into build/flow, and `make model-test` and `make bench-test` run the model bench's and the command bench's own
tests.

`make records` reruns the review records kept in records/ (the table above). They take longer than CI, about an
hour on this machine with three of them side by side. `make layout` draws the CSA core into build/layout/csa.gds,
and `make layout-png` redraws doc/csa_layout.png from it.

The project needs these tools on PATH: ngspice 45 with XSPICE and vlnggen, Verilator, Icarus, Yosys, OpenROAD with
the stock flow in $FLOW_HOME, Magic, netgen and KLayout (through signoff), Python 3 with numpy, GNU make, a C++
compiler, and
`signoff`, the project's sign-off tool. signoff judges every row of the specification at the five locked corners and
reports SIGNOFF PASS, OPEN or FAIL. Only SIGNOFF PASS is signed off; OPEN means that everything failing is on
signoff/pending. The kit is SKY130 (sky130A) under $PDK_ROOT.

CI (`.ci/run`) installs make and g++ if they are missing, builds from source and runs `make test`, which also runs
the command bench's and the model bench's own tests (`make bench-test`, `make model-test`). The last clean-clone
run, with an empty HOME on this 8-core machine, was made on the revision that moved the benches to KLU (commit
0369051; the commits after it change documents, plots and records only). It took 1,372 s of wall time and 6,753 CPU
seconds (user 6,593 s and sys 160 s, from `time .ci/run`), and ended SIGNOFF PASS on both configurations: the CSA's
6 checks, and topqcal's 26 of 26 rows (911 s) and 5 of 5 faults (413 s). By the start and end times of each deck,
the channel's five runs took about 1,600 s of it, the trim bench's 20 mismatch samples about 1,500 s, the model
about 770 s and 400 s more as a fault, and linearity about 670 s.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the channel top |
| rtl/ | topqcal_logic, its modules and its d_cosim wrapper |
| layout/ | the Magic Tcl script that draws the CSA core, and the script of its plot |
| benches/ | ngspice decks: one for each row, and the record decks |
| signoff/ | the configuration, the locked limits and the pending list |
| records/ | review records from `make records`, with their configuration |
| tests/ | planted faults (tests/faults) and the project's own test inputs (tests/cases) |
| doc/ | datasheet, design review table, design notes and plots |
| model/ | the real-number SystemVerilog model of the channel and its bench |
| flow/ | the OpenROAD flow script of topqcal_logic |
