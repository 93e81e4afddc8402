# topqcal datasheet

topqcal is a charge readout channel for one silicon PIN pad, on SKY130 at 1.8 V. A folded-cascode charge-sensitive
amplifier with an NMOS input integrates the detector charge on a MIM feedback capacitor, and a MOS feedback resistor,
held at the detector leakage by a slow loop, discharges it. A CR-RC shaper with an lvt source follower gives a peaked pulse,
2 us with tsel low and 1 us with tsel high, above a baseline that the channel trims onto the 0.6 V reference at
power-up. Before that trim the logic sets the shaper's resistors with a 4-bit code against the 50 kHz clock, using a
replica of the integrator's time constant, so that the peaking time does not follow the spread of the poly
resistors and MIM capacitors. The trim uses a 6-bit DAC, a StrongARM comparator and successive-approximation
searches in SystemVerilog. The CSA and its feedback network are drawn.

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | one supply for every block |
| in | analog in | about 0.48 V at tt, DC coupled | detector node; the leakage and the signal charge leave it |
| out | analog out | baseline on vref after trim, +300 mV for 150,000 e- at tt | shaped pulse for the ADC |
| vref | analog in | 0.6 V | baseline reference, gate loads only |
| clk | digital in | 50 kHz, 0 to vdd | search and comparator clock |
| rst_n | digital in | low during power-up | resets the CSA and starts both searches |
| tsel | digital in | static, 0 to vdd | low: 2 us peaking; high: 1 us. Latched while rst_n is low |
| done | digital out | high once calibration has ended | codes frozen, comparators and replica off, half-LSB cell on |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -20 to +60 C |
| Detector | 20 pF, 1 nA leakage, charge delivered in 20 ns, electrons collected |
| Full scale | 150,000 e- (24 fC) |
| Clock | 50 kHz; calibration ends 22 cycles after rst_n rises, and the baseline holds from cycle 24 |
| Load on out | 2 pF (ADC) |

## Power-up sequence

Cycle c starts at the c-th rising clock edge after rst_n rises (edge 0 is the first).

| Cycles | What happens |
|---|---|
| rst_n low | tsel is latched into tsel_q; CSA in reset; tcode 8, trim 32; the replica held at its start level, its dividers and comparator on |
| 0 to 3 | CSA still in reset (csa_rst falls at edge 4) |
| 4, 6, 8, 10 | tau_en high: the replica charges for the high half of the cycle and its comparator decides on the falling edge |
| 5, 7, 9, 11 | tcode bits 3, 2, 1 and 0 decided (kept while the replica is short of its target); tcode frozen after edge 11 |
| 12 to 15 | CSA, reference and baseline servo settle |
| 16 | baseline comparator on, R_d shunted, trim 32 under test |
| 17 to 22 | trim bits 5 to 0 decided; done rises at edge 22, which switches off both comparators, the replica and its dividers and turns on the half-LSB cell |
| 24 on | baseline on vref (480 us after rst_n rises); the channel measures from 500 us |

The shaping-time code covers 0.76 to 1.36 of the nominal resistance in steps of 0.04 (code 6 is nominal), and
the 1 us mode keeps 0.39 of each resistor at every code. The replica is a copy of the integrator resistor under
the same code, with 2.6 pF of MIM and gate oxide in the share that the MIM corner moves the shaper's peaking; it
charges between 4/21 and 8/21 of vdd and is compared at 6/21, so its target is half a clock period over ln 2
(14.4 us). The code found is the largest whose replica is still short of the target.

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

The figures come from the last clean-clone CI run (`.ci/run`, which runs `make test` at these corners in both
modes), except the whole channel in the 1 us mode, which `make test` does not run and the crossing record
(`make record-crossings`) does, and the records named in the text. The model bench fits the real-number model
(model/topqcal_model.sv) to block simulations at charges other than 75,000 e- at each corner and compares its peak
at 75,000 e- with the transistor channel's.

| Figure | tt | slow_cold | fast_hot | slow_cold_lowrc | fast_hot_highrc | Limit | Run |
|---|---|---|---|---|---|---|---|
| Shaping-time code found | 5 | 2 | 8 | 11 | 0 |  | tautrim bench |
| Replica time constant against its target (%) | -3.1 | -4.7 | -4.8 | -5.4 | -3.1 | -7 to +1.5, own row | tautrim bench |
| Gain, least-squares line, 2 us (uV/e-) | 1.976 | 1.789 | 2.144 | 2.113 | 1.803 |  | linearity bench |
| Gain, least-squares line, 1 us (uV/e-) | 1.930 | 1.763 | 2.073 | 2.085 | 1.731 |  | linearity bench |
| Peak for 150,000 e-, whole channel after trim, 2 us (mV) | 295.8 | 268.0 | 320.9 | 316.3 | 269.8 | 285 to 315 at tt, 240 to 360 | channel bench |
| Peak for 150,000 e-, whole channel after trim, 1 us (mV) | 289.6 | 264.7 | 310.8 | 312.5 | 259.9 |  | channel bench, crossing record |
| Peaking time, 2 us (us) | 2.01 | 1.92 | 2.05 | 1.93 | 2.07 | 1.6 to 2.6; own 1.85 to 2.25 | pulse bench |
| Peaking time, 1 us (us) | 1.03 | 0.98 | 1.06 | 0.91 | 1.14 | 0.8 to 1.3, own row | pulse bench |
| INL, 3,000 to 150,000 e-, 2 us (% of 300 mV) | 0.40 | 0.41 | 0.41 | 0.82 | 0.26 | at most 1 | linearity bench |
| INL, 1 us (% of 300 mV) | 0.32 | 0.30 | 0.35 | 0.82 | 0.15 | at most 1, own row | linearity bench |
| ENC, 20 pF and 1 nA, estimate from .noise, 2 us (e- rms) | 637 | 605 | 659 | 583 | 680 | at most 1000 | enc bench |
| ENC, 1 us (e- rms) | 572 | 540 | 591 | 515 | 619 | at most 1000, own row | enc bench |
| Distance from baseline 25 us after full scale, 2 us (mV) | 53.2 | 49.6 | 50.9 | 41.5 | 56.4 | stretch, 3 | pulse bench |
| Distance from baseline 12.5 us after full scale, 1 us (mV) | 46.6 | 43.5 | 45.6 | 41.3 | 47.2 | stretch, 3 | pulse bench |
| Baseline before trim, mid code, against vref (mV) | -15.0 | -27.5 | -3.9 | -27.8 | -5.2 |  | channel bench |
| Baseline after trim, against vref (mV) | -1.03 | +0.59 | +1.26 | +1.11 | -1.23 | within 6 | channel bench |
| Trim code | 28 | 25 | 30 | 25 | 31 |  | channel bench |
| Supply power after calibration (mW) | 0.866 | 0.801 | 0.971 | 1.068 | 0.711 | at most 1.2 at tt | channel bench |
| CSA phase margin with 20 pF (deg) | 99.9 | 98.7 | 101.9 | 99.9 | 100.1 | at least 55 | loop bench |
| CSA phase margin in reset with 20 pF (deg) | 91.0 | 88.2 | 92.7 | 91.0 | 90.8 | at least 55 | loop_reset bench |
| Model peak for 75,000 e- against the transistor channel, 2 us / 1 us (%) | 0.07 / 0.29 | 0.11 / 0.33 | 0.02 / 0.28 | 0.15 / 0.25 | 0.25 / 0.24 | within 3% (2 us) | model bench, model |
| Model peaking time for 75,000 e-, 2 us / 1 us (us) | 2.02 / 1.05 | 1.94 / 1.00 | 2.05 / 1.08 | 1.91 / 0.95 | 2.10 / 1.16 | 1.6 to 2.6 and 0.8 to 1.3, own rows | model bench, model |

In both modes INL is the largest deviation of the peak at out from the least-squares line through 3,000, 10,000,
30,000, 60,000, 100,000 and 150,000 e-, and the gain rows give that line's slope.

Across 20 mismatch samples at tt the trimmed baseline lands 0.33 to 2.78 mV from vref (trim bench, CI run). A
supply step of 1 us from 1.8 V to either end of its range after calibration, or back, moves out by at most 4.77 mV
at tt (CI run). A step of 180 mV across the whole range moves it by 6.64 mV at slow_cold (1.71 to 1.89 V) and
7.64 mV at fast_hot (1.89 to 1.71 V), the largest 13 to 14 us after the step (`make record-supplystep`). After done the replica, its dividers and its comparator draw
leakage only, 0.4 to 4 nA at tt and the cold corners and up to 0.28 uA at 60 C on ff (tautrim bench, crossing
record).

### Rate limit and over-range

A full-scale pulse leaves the CSA output about 0.6 V up, and only the feedback transistor's small excess current
brings it back, so out undershoots while csa_out returns. From `make record-overrange` and `make
record-doublepulse`, made on the previous revision in the 2 us mode:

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
corner and leakage (`make record-enc-cdet`, made on the previous revision, 2 us). The specification's 1000 e- applies at 20 pF and 1 nA. At 40 pF and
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

The model records (`make record-model`, made on the previous revision) run the fitted model at each locked corner. Over 25 charges from 3,000 to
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

![Shaped pulse at the locked corners, 2 us mode](pulse_corners.png)
![Shaped pulse at the locked corners, 1 us mode](pulse_corners_1us.png)
![ENC against detector capacitance](enc_cdet.png)
![Calibration at tt](channel_tt.png)
![CSA core as drawn](csa_layout.png)
