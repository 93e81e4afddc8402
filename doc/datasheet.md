# topqcal datasheet

topqcal is a charge readout channel for one silicon PIN pad, on SKY130 at 1.8 V. A folded-cascode charge-sensitive
amplifier with an NMOS input integrates the detector charge on a MIM feedback capacitor, and a MOS feedback resistor,
held at the detector leakage by a slow loop, discharges it. A CR-RC shaper with an lvt source follower gives a 2 us
peaked pulse above a baseline that the channel trims onto the 0.6 V reference at power-up, with a 6-bit DAC, a
StrongARM comparator and a successive-approximation search in SystemVerilog. The CSA and its feedback network are
drawn.

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | one supply for every block |
| in | analog in | about 0.48 V at tt, DC coupled | detector node; the leakage and the signal charge leave it |
| out | analog out | baseline on vref after trim, +300 mV for 150,000 e- at tt | shaped pulse for the ADC |
| vref | analog in | 0.6 V | baseline reference, gate loads only |
| clk | digital in | 50 kHz, 0 to vdd | search and comparator clock |
| rst_n | digital in | low during power-up | resets the CSA and starts the search |
| done | digital out | high once the search has ended | code frozen, comparator off, half-LSB cell on |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -20 to +60 C |
| Detector | 20 pF, 1 nA leakage, charge delivered in 20 ns, electrons collected |
| Full scale | 150,000 e- (24 fC) |
| Clock | 50 kHz; the search ends 22 cycles after rst_n rises, and the baseline holds from cycle 24 |
| Load on out | 2 pF (ADC) |

## Results

Every figure is a transistor simulation in ngspice with the kit's models. The CSA is its extracted layout
(capacitance only) and the other blocks are schematic with estimated wire loads, unless the source column says
model. The corners are the five locked ones:

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| slow_cold | ss | 1.71 V | -20 C | high |
| fast_hot | ff | 1.89 V | 60 C | low |
| slow_cold_lowrc | ss | 1.71 V | -20 C | low |
| fast_hot_highrc | ff | 1.89 V | 60 C | high |

The runs are the crossing record (`make record-crossings`), which runs the benches of `make test` at these corners,
and the records named in the text. The model bench fits the real-number model (model/topqcal_model.sv) to block
simulations at charges other than 75,000 e- at each corner and compares its peak at 75,000 e- with the transistor
channel's. Its figures here come from `make test`.

| Figure | tt | slow_cold | fast_hot | slow_cold_lowrc | fast_hot_highrc | Limit | Run |
|---|---|---|---|---|---|---|---|
| Gain, least-squares line (uV/e-) | 1.979 | 1.797 | 2.157 | 2.118 | 1.817 | | linearity bench |
| Peak for 150,000 e-, whole channel after trim (mV) | 296.6 | 269.4 | 323.4 | 317.2 | 272.2 | 285 to 315 at tt, 240 to 360 | channel bench |
| Peaking time (us) | 2.07 | 2.22 | 1.89 | 1.61 | 2.58 | 1.6 to 2.6 | pulse bench |
| INL, 3,000 to 150,000 e- (% of 300 mV) | 0.40 | 0.40 | 0.42 | 0.82 | 0.25 | at most 1 | linearity bench |
| ENC, 20 pF and 1 nA, estimate from .noise (e- rms) | 640 | 620 | 651 | 568 | 705 | at most 1000 | enc bench |
| Baseline before trim, mid code, against vref (mV) | -14.9 | -27.6 | -4.0 | -27.8 | -5.9 | | channel bench |
| Baseline after trim, against vref (mV) | -1.22 | +0.48 | +1.02 | +1.08 | -1.50 | within 6 | channel bench |
| Trim code | 28 | 25 | 30 | 25 | 31 | | channel bench |
| Supply power after calibration (mW) | 0.866 | 0.801 | 0.971 | 1.068 | 0.711 | at most 1.2 at tt | channel bench |
| Reference current after a 10 us and a 1 ms ramp, against its settled value | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 0.98 to 1.02 | startup bench |
| CSA phase margin with 20 pF (deg) | 99.2 | 97.9 | 101.2 | 99.6 | 99.0 | at least 55 | loop bench |
| CSA phase margin in reset with 20 pF (deg) | 90.4 | 87.5 | 91.7 | 90.6 | 90.2 | at least 55 | loop_reset bench |
| Return to within 3 mV 25 us after full scale (mV left) | 57.5 | 66.5 | 42.2 | 23.9 | 84.7 | stretch, 3 | pulse bench |
| Model peak for 75,000 e- (mV), model against the transistor channel | 150.4 (0.03%) | 136.8 (0.02%) | 163.9 (0.04%) | 163.5 (0.16%) | 137.3 (0.17%) | within 3% | model bench, model |
| Model peaking time for 75,000 e- (us) | 2.08 | 2.23 | 1.90 | 1.62 | 2.60 | 1.6 to 2.6, own row | model bench, model |

Across 20 mismatch samples at tt the trimmed baseline lands 0.007 to 1.89 mV from vref (trim bench in `make
test`). A supply step of 1 us from 1.8 V to either end of its range after calibration moves out by at most 4.1 mV
at tt, and steps across the whole range at slow_cold and fast_hot by at most 5.5 mV (`make record-supplystep`).

### Rate limit and over-range

A full-scale pulse leaves the CSA output about 0.6 V up, and only the feedback transistor's small excess current
brings it back, so out undershoots while csa_out returns. From `make record-overrange` and `make
record-doublepulse`:

| Case | tt | slow_cold | fast_hot |
|---|---|---|---|
| out back within 3 mV of the baseline after full scale (us) | 163 | 172 | 151 |
| 15,000 e- probe 300 us after full scale, against the probe alone | 0.98 | 0.98 | 0.98 |
| Second full-scale pulse 100 us later: start below the baseline (mV) | 66 | 66 | 65 |
| Second full-scale pulse: height from its own start, against a single pulse | 0.99 | 0.99 | 0.99 |

Twice full scale (300,000 e-) at slow_cold takes csa_out to 1.50 V. The CSA is back within 10 mV after 485 us and out
within 3 mV after 222 us, and a probe 2 ms later reads 1.00 of its height alone. The baseline therefore holds to 1% of
full scale for full-scale pulses at most one every 175 us.

### ENC against detector capacitance

From the enc bench on the extracted CSA, an estimate from .noise with the gain from a transient at the same
corner and leakage (`make record-enc-cdet`). The specification's 1000 e- applies at 20 pF and 1 nA. At 40 pF and
5 nA, fast_hot_highrc reaches 1030 e-.

| Detector (pF) | Leakage (nA) | tt | slow_cold | fast_hot | slow_cold_lowrc | fast_hot_highrc |
|---|---|---|---|---|---|---|
| 5 | 1 | 487 | 486 | 481 | 430 | 538 |
| 10 | 1 | 533 | 525 | 531 | 471 | 588 |
| 20 | 1 | 640 | 620 | 651 | 568 | 705 |
| 30 | 1 | 764 | 730 | 786 | 678 | 840 |
| 40 | 1 | 897 | 850 | 931 | 797 | 987 |
| 5 | 5 | 621 | 626 | 602 | 530 | 704 |
| 10 | 5 | 652 | 652 | 638 | 558 | 738 |
| 20 | 5 | 728 | 716 | 726 | 626 | 821 |
| 30 | 5 | 818 | 793 | 828 | 706 | 920 |
| 40 | 5 | 919 | 880 | 941 | 795 | 1030 |

### From the model

The model records (`make record-model`) run the fitted model at each locked corner. Over 25 charges from 3,000 to
150,000 e- its peak stays on a straight line (the model is linear and its clip, 1.00 to 1.20 V at out, is not
reached), so the circuit's INL above is the figure to use. The calibration over 41 untrimmed offsets from -33.5 to
+33.5 LSB lands every offset inside the trim range within 0.52 to 0.53 LSB (2.04 to 2.32 mV) of vref, because the
half cell is 0.47 LSB and the residual lies between -HALF_V and LSB_V - HALF_V. Offsets beyond the range end at
code 0 or 63.

### Drawn core

The CSA core, with its feedback network, leakage loop, preset and reset path, is 63,497 um2 (`make test`, CSA
configuration), DRC clean in KLayout and Magic and matched by LVS.

## Plots

The plots are drawn by doc/plots.py (`make plots`) from the runs named in each title, and the layout plot by
layout/png.py (`make layout-png`).

![Shaped pulse at the locked corners](pulse_corners.png)
![ENC against detector capacitance](enc_cdet.png)
![Trim search at tt](channel_tt.png)
![CSA core as drawn](csa_layout.png)
