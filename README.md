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
                          +------------------------------------+----------->| trim_search  |<- clk, rst_n
                                                                            | (SV, d_cosim)|-> done
                                                                            +--------------+
```

## Results

All figures are from the schematic; no block is drawn yet. Typical is tt, 1.80 V, 27 C; slow_cold is ss, 1.71 V,
-20 C, high R and C; fast_hot is ff, 1.89 V, 60 C, low R and C. The run is `make test`
(`signoff run signoff/topqcal.toml`) on this revision unless a record of `make records` is named.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Peak for 150,000 e-, whole channel after trim (mV) | 285 to 315 at tt, 240 to 360 | 296.1 | 257.6 | 341.7 | met |
| INL, 3,000 to 150,000 e- (% of 300 mV) | at most 1 | 0.085 | 0.068 | 0.150 | met |
| Peaking time (us) | 1.6 to 2.6 | 2.15 | 2.49 | 1.80 | met |
| ENC, 20 pF and 1 nA, estimate from .noise (e- rms) | at most 1000 (stretch 600 at tt) | 666 | 647 | 680 | met; stretch missed |
| Baseline error 24 cycles after reset, whole channel (mV) | at most 6 | 1.22 | 0.36 | 0.62 | met |
| Baseline error, 20 mismatch seeds at tt, trim bench (mV) | at most 6 | 0.03 to 3.40 | | | met |
| Offset before trim, mid code (mV) | quoted | -15.8 | -27.5 | -5.0 | quoted |
| Offset after trim (mV) | quoted | -1.22 | +0.36 | +0.62 | quoted |
| CSA loop phase margin with 20 pF (deg) | at least 55 | 84.2 | 82.8 | 86.6 | met |
| Reference start-up, 10 us and 1 ms ramps (ratio) | 0.98 to 1.02 | 1.00 | 1.00 | 1.00 | met |
| Supply power after calibration, from a transient (mW) | at most 1.2 at tt | 0.767 | | | met |
| Distance from baseline 25 us after full scale (mV) | stretch, at most 3 | 14.8 | 25.8 | 2.8 | stretch missed |
| CSA within 1 mV of its final value after rst_n (us) | plan: at most 320 | 332 | 369 | 450 | pending |
| Model, logic bench, reset test, flow | see the specification | | | | pending, not built |

The search logic's bench, reset test and flow, the real-number model, the drawn CSA core and the datasheet are not
built yet; signoff/pending lists each one. Stretch rows gate nothing and are printed as measured.

Review records (schematic, from the make target named; the text of each run is in records/):

| Record | Corners | Result | Run |
|---|---|---|---|
| Comparator on the real out network, vref ramped across out | tt, slow_cold, fast_hot | trip point within 0.003 mV with 5 ns clock edges, -0.50 mV at worst with 50 ns edges (slow_cold); kick at most 0.078 mV on out and 0.21 mV on vref; comp held through every reset half | `make record-comparator` |
| Loop gain at 50 kHz at three csa_out levels | tt, slow_cold, fast_hot | 24.5 to 30.8 dB, phase margin 82.8 to 86.6 deg | `make record-loopgain` |
| Two full-scale pulses 100 us apart | tt, slow_cold, fast_hot | second pulse starts 37 to 40 mV below the baseline; its height from its own start is 0.95 to 0.97 of a single pulse | `make record-doublepulse` |
| Trim case placed 0.95 LSB past a code boundary | tt | expected code, +0.40 LSB after trim (LSB 4.2 mV) | `make record-trimcase` |
| Channel with rst_n low for 10 ms | tt | 1.21 mV after trim at code 28, 296.1 mV peak, as with a 20 us reset; CSA within 1 mV 330 us after rst_n | `make record-longreset` |
| DAC sweep of all 64 codes, without mismatch | tt, slow_cold, fast_hot | LSB 175.0 to 176.3 nA, monotonic, DNL and INL below 1e-6 LSB, half cell 0.47 to 0.48 LSB, output resistance 149 to 191 MOhm at full code | `make record-trimdac` |

![Channel at tt](doc/channel_tt.png)
![Pulse at three corners](doc/pulse_corners.png)

The plots are drawn by doc/plots.py (`make plots`) from the waveforms of the last `make test`.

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

The SPICE top `spice/topqcal.spice` holds the analog blocks. trim_search (`rtl/trim_search.sv`) owns rst_n and done and
drives trim[5:0], cmp_en, csa_rst and done into it; comp comes back. The benches run the logic through ngspice's
d_cosim with a library built by Verilator (`ngspice vlnggen`).

## Use

Two commands, from the repository root:

    make channel    # the whole channel at typical: supply ramp, trim, then a 150,000 electron pulse
    make test       # signoff run on every configuration in signoff/, then the pending list

`make records` reruns the review records kept in records/ (comparator on the real out network, loop gain at three
output levels, double pulse, a trim case 0.95 LSB past a code boundary, a 10 ms reset). They take longer than CI.

The project needs these tools on PATH: ngspice 45 with XSPICE and vlnggen, Verilator, GNU make, a C++ compiler, and
`signoff`, the project's sign-off tool. signoff judges every row of the specification at the three corners and
reports SIGNOFF PASS, OPEN or FAIL. Only SIGNOFF PASS is signed off; OPEN means that everything failing is on
signoff/pending. The kit is SKY130 (sky130A) under $PDK_ROOT.

CI (`.ci/run`) installs make and g++ if they are missing, builds from source and runs `make test`. On this 8-core machine three clean-clone runs took 165 to 192 s from start to the pending list, against the 30 minutes CI aims at.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the channel top |
| rtl/ | trim_search and its d_cosim wrapper |
| benches/ | ngspice decks: one for each row, and the record decks |
| signoff/ | the configuration, the locked limits and the pending list |
| records/ | review records from `make records`, with their configuration |
| tests/ | planted faults (tests/faults) and the project's own test inputs (tests/cases) |
| doc/ | design review table and design notes |
