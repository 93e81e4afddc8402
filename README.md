# topqcal

topqcal is a self-calibrating charge readout channel for one silicon PIN pad of a satellite particle spectrometer,
on SKY130 at 1.8 V. A folded-cascode charge-sensitive amplifier (CSA) with an NMOS input device integrates the
detector charge on a MIM capacitor, and a feedback MOS held in saturation at the detector leakage by a slow leakage
loop discharges it. A CR-RC shaper with an lvt source follower turns the step into a 2 us peaked pulse for the
channel's ADC. At power-up a SystemVerilog successive-approximation search drives a 6-bit trim DAC until a StrongARM
comparator finds the shaper baseline on the 0.6 V reference. A threshold-voltage current reference biases every block.

```
 detector                                                                  out -> ADC (2 pF)
 20 pF, 1 nA          +---------------------+ csa_out +----------------------+ |
   +------- in ------>| csa                 |-------->| shaper               |-+-------------+
                      | input cascode, C_f, |         | C_d, R_d to v_b,     |   ^           |
                      | M_f and its leakage |         | R_i, C_i, lvt SF,    |   | trim      |
                      | loop, reset switch  |         | R_ls, v_b servo,     |  +---------+  |
                      +---^--------^--------+         | R_d shunt (cmp_en)   |  | trimdac |  |
                  csa_rst |        | bias             +----------^-----------+  | 6 bit + |  |
                          |  +-----+------------+                 | bias        | half LSB|  |
                          |  | vtref            |-----------------+-------------+----^----+  |
                          |  | V_GS/R, start-up |--------+                           |       |
                          |  +------------------+        | bias          trim[5:0]   |       |
                          |              vref 0.6 V ---->+----------+   done         |       |
                          |              clk 50 kHz ---->| comparator|---------------+-------+
                          |                              | preamp,   |  comp        |
                          |                              | StrongARM,|              |
                          |                              | NOR latch |              |
                          |                              +-----+-----+              |
                          |                                    |            +-------+------+
                          +------------------------------------+----------->| topqcal_logic|<- clk, rst_n
                                                                            | (SV, d_cosim)|-> done
                                                                            +--------------+
```

## Results

The CSA core is drawn (layout/csa.tcl, 63,497 um2 as `make test` prints it, DRC clean in KLayout and Magic, LVS matched), and every figure
below simulates its extraction (capacitance only) with the other blocks as schematic with estimated wire loads.
The figures come from the crossing record (`make record-crossings`, records/crossings.txt) on this revision,
which runs the same benches as `make test` at the five locked corners and at six more crossings. Typical is tt,
1.80 V, 27 C. slow_cold is ss, 1.71 V, -20 C with high R and C, fast_hot is ff, 1.89 V, 60 C with low R and C.
slow_cold_lowrc (ss, 1.71 V, -20 C, low R and C) and fast_hot_highrc (ff, 1.89 V, 60 C, high R and C) are the
two worst crossings of passives against transistors.

| Row | Limit | tt | slow_cold | fast_hot | slow_cold_lowrc | fast_hot_highrc | Status |
|---|---|---|---|---|---|---|---|
| Peak for 150,000 e-, whole channel after trim (mV) | 285 to 315 at tt, 240 to 360 | 296.6 | 269.4 | 323.4 | 317.2 | 272.2 | met |
| INL, 3,000 to 150,000 e- (% of 300 mV) | at most 1 | 0.40 | 0.40 | 0.42 | 0.82 | 0.25 | met |
| Peaking time (us) | 1.6 to 2.6 | 2.07 | 2.22 | 1.89 | 1.61 | 2.58 | met |
| ENC, 20 pF and 1 nA, estimate from .noise (e- rms) | at most 1000 (stretch 600 at tt) | 640 | 620 | 651 | 568 | 705 | met; stretch missed |
| Baseline error 24 cycles after reset, whole channel (mV) | at most 6 | 1.22 | 0.48 | 1.02 | 1.08 | 1.50 | met |
| Offset before trim, mid code (mV) | quoted | -14.9 | -27.6 | -4.0 | -27.8 | -5.9 | quoted |
| Offset after trim (mV) | quoted | -1.22 | +0.48 | +1.02 | +1.08 | -1.50 | quoted |
| Trim code | | 28 | 25 | 30 | 25 | 31 | |
| Baseline error, 20 mismatch samples at tt, trim bench (mV), from `make test` | at most 6 | 0.007 to 1.89 | | | | | met |
| Baseline after a 1 us supply step from 1.8 V to 1.79, 1.81, 1.71 and 1.89 V at tt (mV), own rows | at most 6 | 1.24 to 4.11 | | | | | met |
| CSA loop phase margin with 20 pF (deg) | at least 55 | 99.2 | 97.9 | 101.2 | 99.6 | 99.0 | met |
| CSA loop phase margin in reset with 20 pF (deg), own row | at least 55 | 90.4 | 87.5 | 91.7 | 90.6 | 90.2 | met |
| Reference start-up, 10 us and 1 ms ramps (ratio) | 0.98 to 1.02 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | met |
| Supply power after calibration, from a transient (mW) | at most 1.2 at tt | 0.866 | 0.801 | 0.971 | 1.068 | 0.711 | met |
| Distance from baseline 25 us after full scale (mV) | stretch, at most 3 | 57.5 | 66.5 | 42.2 | 23.9 | 84.7 | stretch missed |
| CSA within 1 mV of its final value after rst_n (us) | plan: 320 | 360 | 415 | 474 | 331 | 435 | the search does not see it (`make record-settle`) |

Across the six other crossings (ss and ff at 1.71 V, ss hot with high R and C, tt with high and low R and C, ss
cold at 1.71 V) the same record gives peaking 1.61 to 2.58 us, INL at most 0.82%, ENC 568 to 706 e-, baseline error
at most 1.92 mV, phase margin 97.9 to 101.5 degrees and 87.5 to 91.8 degrees in reset. The real-number model (model/), the search logic's
self-checking bench and Icarus reset test (benches/logic/) and the OpenROAD flow of topqcal_logic (flow/) are command
benches of `make test`; their figures, with the ENC against detector capacitance, are in the datasheet
(doc/datasheet.md). Stretch rows gate nothing and are printed as measured.

Review records, on the extracted CSA with the other blocks as schematic, from the make target named (the text of
each run is in records/; misses are kept as printed):

| Record | Corners | Result | Run |
|---|---|---|---|
| Every block's shortest bench at the crossings | five locked corners and six crossings | every binding row met at all eleven (table above) | `make record-crossings` |
| Search with and without the CSA | five locked corners | trim bench (no CSA) and channel land the same codes, 28, 25, 30, 25 and 31, final baselines within 0.4 mV | `make record-settle` |
| Supply steps in 1 us after calibration | tt to 1.71, 1.79, 1.81 and 1.89 V; slow_cold to 1.80 and 1.89 V; fast_hot to 1.71 and 1.80 V | out at most 5.5 mV from vref, baseline error included (limit 6 mV) | `make record-supplystep` |
| Leakage steps of 2% (20 pA), both signs | five locked corners | leakage loop 61.8 to 73.0 deg from the overshoot, settled in 87 to 233 us | `make record-leakstep` |
| Power-up over 4 ms from 10 us and 1 ms ramps | tt, slow_cold, fast_hot | same code and baseline for both ramps (0.47 to 1.22 mV after trim), csa_out drifts under 0.01 mV to the end | `make record-powerup` |
| M_f, its replica and preset, 20 fixed-seed mismatch samples | tt | csa_out at rest 0.557 to 0.579 V, peak 294.7 to 298.5 mV, peaking 2.03 to 2.11 us | `make record-mfseeds` |
| Over-range and full-scale return | slow_cold at 300,000 e-; tt, slow_cold, fast_hot at full scale | twice full scale: CSA within 10 mV after 485 us, out within 3 mV after 222 us, a 15,000 e- probe 2 ms later reads 1.00 of its height alone; full scale: out within 3 mV after 151 to 172 us, a probe 300 us later reads 0.98 | `make record-overrange` |
| Two full-scale pulses 100 us apart | tt, slow_cold, fast_hot | second pulse starts 65 to 66 mV below the baseline; its height from its own start is 0.99 of a single pulse | `make record-doublepulse` |
| Loop gain at three csa_out levels | tt, slow_cold, fast_hot | phase margin 97.9 to 101.5 deg, loop gain at 50 kHz 15.0 to 17.2 dB up to 1.17 V | `make record-loopgain` |
| Baseline servo loop | five locked corners, search off and on | 90.9 to 101.3 deg; the bench's copy check misses at slow_cold with the search on (0.40 mV against 0.1 mV, a row meant for the search off) | `make record-servo` |
| Reference core loop | five locked corners | 53.2 to 73.2 deg, gain margin 6.1 to 12.6 dB | `make record-vtref-loop` |
| Comparator block with bias at nominal, +12%, -9%, +37% and -24% | five locked corners | every decision right and held, trip point within 0.001 mV, 3.6 to 4.0 uA enabled | `make record-comparator-block` |
| Comparator trip point, 20 mismatch seeds | tt | 3 sigma 1.36 mV against the 2 mV budget | `make record-comparator-offset` |
| Comparator on the real out network | tt, slow_cold, fast_hot | trip point within 0.001 mV; kick at most 0.075 mV on out and 0.21 mV on vref | `make record-comparator` |
| Trim case 0.95 LSB past a code boundary | tt | expected code 27, +0.40 LSB after trim (LSB 4.2 mV) | `make record-trimcase` |
| DAC sweep of all 64 codes, without mismatch | tt, slow_cold, fast_hot | LSB 175.0 to 176.3 nA, monotonic, half cell 0.47 to 0.48 LSB, output resistance 149 to 191 MOhm | `make record-trimdac` |
| Channel with rst_n low for 10 ms | tt | miss: the run ends, but csa_out never rises 1 mV above its final value after rst_n, so the settle measure, which needs both crossings, finds nothing and the deck prints no figures | `make record-longreset` |

![CSA core as drawn](doc/csa_layout.png)
![Channel at tt](doc/channel_tt.png)
![Pulse at the locked corners](doc/pulse_corners.png)
![ENC against detector capacitance](doc/enc_cdet.png)

The layout plot is drawn by layout/png.py (`make layout-png`), the others by doc/plots.py (`make plots`) through
ImageMagick, from the pulse runs of `make test` and a channel run at tt on this revision.

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | one supply for every block |
| in | analog in | about 0.58 V, DC coupled | detector node; the leakage leaves it |
| out | analog out | baseline on vref after trim, +300 mV full scale | shaped pulse for the ADC (2 pF) |
| vref | analog in | 0.6 V | baseline reference, gate loads only |
| clk | digital in | 50 kHz, 0 to vdd | search and comparator clock |
| rst_n | digital in | low during power-up | resets the CSA and starts the search |
| done | digital out | high after the search | code frozen, comparator off, half-LSB cell on |

The SPICE top `spice/topqcal.spice` holds the analog blocks. topqcal_logic (`rtl/topqcal_logic.sv`, with one file in
rtl/ for the reset and wait, the shaping-time search and the baseline search) owns rst_n, tsel and done and drives
trim[5:0], tcode[3:0], tsel_q, cmp_en, tau_en, csa_rst and done into it; comp and tcmp come back. The benches run the
logic through ngspice's d_cosim with a library built by Verilator (`ngspice vlnggen`).

## Use

Two commands, from the repository root:

    make channel    # the whole channel at typical: supply ramp, trim, then a 150,000 electron pulse
    make test       # signoff run on every configuration in signoff/, then the pending list

`make logic` runs the search logic's bench and reset test in Icarus, `make flow` takes topqcal_logic through the
OpenROAD flow into build/flow, and `make model-test` runs the model bench's own tests.

`make records` reruns the review records kept in records/ (the table above). They take longer than CI, about an
hour on this machine with three of them side by side. `make layout` draws the CSA core into build/layout/csa.gds,
and `make layout-png` redraws doc/csa_layout.png from it.

The project needs these tools on PATH: ngspice 45 with XSPICE and vlnggen, Verilator, Icarus, Yosys, OpenROAD with
the stock flow in $FLOW_HOME, Magic, netgen and KLayout (through signoff), Python 3 with numpy, GNU make, a C++
compiler, and
`signoff`, the project's sign-off tool. signoff judges every row of the specification at the five locked corners and
reports SIGNOFF PASS, OPEN or FAIL. Only SIGNOFF PASS is signed off; OPEN means that everything failing is on
signoff/pending. The kit is SKY130 (sky130A) under $PDK_ROOT.

CI (`.ci/run`) installs make and g++ if they are missing, builds from source and runs `make test`. A clean-clone run
on this 8-core machine took 910 s, against the 30 minutes CI aims at.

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
