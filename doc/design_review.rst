Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again afterwards by reading the
plan against the specification. The tables keep each failing case, how it was fixed, and the run that now covers it.
Results are from the schematic (no layout is drawn yet), from ``signoff run signoff/topqcal.toml`` unless a record
target of the Makefile is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R1
     - A fixed-bias feedback MOS charges the 20 pF input only through its excess current, so the CSA closes its loop
       after about 2 ms and the first pulse meets a railed output.
     - blocks function, baseline
     - Reset switch across C_f, closed while rst_n is low and through wait cycle 3; the leakage loop's gate is preset
       from a replica during reset.
     - channel bench from a 10 us supply ramp at three corners, printing csa_settle_us and peak_mv
     - peak 296, 258, 342 mV; csa_settle_us 332, 369, 450 us against 320 us (listed). The 4 ms run of the
       reference and CSA with both ramps is not made yet.
   * - R2
     - A replica-biased feedback MOS cannot carry 1 nA at fast_hot and carries too much at slow_cold, because the
       reference moves and the leakage does not.
     - blocks function, linearity, peaking
     - A slow leakage loop sets the gate. Its integrator pair balances at V_DS(M_f) = n U_T ln 10, where M_f's knee
       limits the excess to about 0.04 nA; a self-cascode holds M_f's own V_DS.
     - pulse bench (csa_dc_v) and linearity bench at three corners
     - csa_out rests at 0.664, 0.703, 0.636 V; INL 0.085, 0.068, 0.150 %. The 20-seed run of M_f and its bias is not
       made yet.
   * - R3
     - A StrongARM pair sized for 2 mV of offset kicks out by about 100 mV through R_ls and the ADC load.
     - blocks baseline
     - A continuously biased preamp ahead of a small StrongARM, off while cmp_en is low.
     - ``make record-comparator``: the comparator on the real out network, ramping vref across out, 5 ns and 50 ns
       clock edges; trim bench with 20 seeds
     - trip point within 0.003 mV at three corners with 5 ns edges, -0.50 mV at slow_cold with 50 ns edges; kick
       at most 0.078 mV on out and 0.21 mV on vref; trim bench 0.03 to 3.40 mV over 20 seeds
   * - R4
     - A NAND latch after a StrongARM that resets low reads 1 during the whole reset half, so every decision reads 1.
     - blocks baseline
     - NOR latch, evaluation on the falling edge and sampling on the rising edge, clock held at reset while cmp_en
       is low.
     - comparator block bench (hold through every reset half at both edge rates); channel bench decisions
     - comp holds through every reset half at both edge rates and three corners, on the block bench and on the
       real out network; the channel ends within 1.3 mV at three corners
   * - R5
     - A permanent half-unit cell shifts every level alike, so the residual reaches a whole LSB.
     - risks baseline
     - The half-unit cell switches with the search (see S1 for its direction).
     - ``make record-trimcase``: a case placed 0.95 LSB past a code boundary
     - ends at the expected code with +0.40 LSB
   * - R6
     - Shaper time constants are res_high_po times MIM, and their spread over the corners equals the whole peaking
       window.
     - blocks peaking
     - C_i is gate oxide, which moves a few percent against the resistor; tau_d/tau_i near 5 puts more of the peaking
       time on tau_i.
     - pulse bench at three corners
     - 2.15, 2.49, 1.80 us; the R-C crossings are not run yet
   * - R7
     - The passive shaper loads csa_out, so loop gain is of order 10 and moves with the output level.
     - risks linearity
     - Smaller C_d and MOhm resistors, an input cascode and an L=2 output cascode.
     - ``make record-loopgain``: loop gain at 50 kHz at three output levels
     - 28.5, 29.1, 24.5 dB at 0.66, 0.96, 1.26 V (tt)
   * - R8
     - The MIM of C_f moves +17% and -15%, which puts fast_hot near the 360 mV limit if the typical peak is 300 mV.
     - risks function
     - C_f re-centred on the pulse bench.
     - channel bench at three corners
     - 296, 258, 342 mV; the crossing is not run yet
   * - R9
     - A pole-zero resistor tuned to M_f passes the held step and leaves a 40 mV pedestal for a millisecond.
     - minor
     - No pole-zero resistor.
     - pulse bench tail_mv; ``make record-doublepulse``
     - tail at 25 us 14.8, 25.8, 2.8 mV against the 3 mV stretch row (missed, tau_d is 6.2 us); second pulse 0.83 of
       the first when read from the first baseline (records/doublepulse.txt)
   * - R10
     - A pulse of twice full scale clips csa_out and blinds the channel for milliseconds.
     - minor
     - Over-range recovery and the rate limit go in the datasheet.
     - 4 ms over-range run at slow_cold
     - not run yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - S1
     - With the half-unit cell sinking during the search and off after it, the search stops 0 to 1 LSB above vref and
       the cell then lifts out by another half LSB, so the residual is 0.5 to 1.5 LSB.
     - blocks baseline
     - The half-unit cell is off during the search and turns on when done rises; a code bit of 1 sinks current from
       out.
     - channel bench at three corners; ``make record-trimcase``
     - 1.22, 0.36, 0.62 mV after trim; the 0.95 LSB case ends at +0.40 LSB
   * - S2
     - Each bit is decided on one sample of an output that carries CSA noise and particle hits.
     - blocks baseline
     - A PMOS shunt across R_d while cmp_en is high holds the differentiator on v_b.
     - trim and channel benches
     - in place; no bench yet sends a hit during the search
   * - S3
     - Gate-oxide capacitance in C_d leaves inversion during large pulses, because csa_out and v_b move apart.
     - risks peaking, linearity
     - C_d is all MIM; only C_i, whose bias is steady, is gate oxide.
     - pulse and linearity benches
     - peaking 1.80 to 2.49 us, INL under 0.16 %
   * - S4
     - The reset switch does not preset the leakage loop, so a long reset winds the gate down and hits are lost after
       release.
     - blocks function after a long reset
     - While csa_rst is high the integrator's tail is off and vg is held at the replica's level.
     - ``make record-longreset``: the channel with rst_n held low for 10 ms
     - 1.21 mV after trim at code 28 and a 296.1 mV peak, the same as with a 20 us reset (tt)

Review of the first cut
-----------------------

The first cut was read device by device and run at the crossings of the specification's ranges. Two crossings
became locked corners (slow_cold_lowrc and fast_hot_highrc). Figures below are from ``signoff sim`` runs of the
bench named, on the extracted CSA unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - D1
     - Peaking 2.76 us at ff, 1.89 V, 60 C with R and C high and 1.596 us at ss, 1.71 V, -20 C with R and C low;
       the R-C corners alone spread it 1.73:1 against the window's 1.625:1.
     - blocks peaking
     - C_d stays MIM, and 1.6 pF of gate oxide from d to vss takes a quarter of tau_d off the MIM; R_d and R_i
       are lower, so their poly capacitance matters less; tau_d/tau_i near 24; centred on the window.
     - pulse bench at the five locked corners and the six crossings (records/crossings.toml)
     - 1.614 to 2.584 us at all eleven on the extracted CSA (crossing record); margins are 0.9% and 0.6% at
       the two locked extremes, because the CSA's rise moves with the reference current, which follows 1/R
   * - D2
     - Half of the leakage integrator on vdd: a 10 mV supply step moved out by 11 mV.
     - blocks baseline
     - Both halves on the input replica, with a preset buffer for power-up; the bias filters' resistors over
       n-wells on vdd, which cut the CSA's input shift per volt of supply tenfold.
     - supplystep bench at tt, own rows supply_step and supply_step_range
     - 1.2 to 4.1 mV at tt for 10 mV and 90 mV steps in 1 us, both signs, and at most 5.5 mV for steps across
       the whole range at slow_cold and fast_hot, baseline error included (supply-step record)
   * - D3
     - csa_settle_us 332 to 450 us against the 320 us wait.
     - risks baseline
     - Preset buffer; the remaining slew is left, because the search does not see it.
     - channel and trim benches at the five locked corners (settle record)
     - csa_settle_us 331 to 474 us on the extracted CSA, but the trim bench without a CSA lands the same five
       codes as the channel, with baselines within 0.4 mV
   * - D4
     - m= on kit devices in vtref and trimdac.
     - risks mismatch figures
     - Repeated instances.
     - trim bench, 20 seeds at tt
     - trim bench, 20 mismatch samples at tt: 0.007 to 1.89 mV (`make test`); comparator trip point 3 sigma
       1.36 mV over 20 samples (comparator offset record)
   * - D5
     - R1, R2 and R10 runs not made.
     - risks function, linearity
     - Benches powerup, pulse with 20 samples, overrange; make targets record-powerup, record-mfseeds,
       record-overrange.
     - records
     - 4 ms power-up: same code and baseline for both ramps, drift under 0.01 mV; M_f over 20 samples: csa_out
       0.557 to 0.579 V, peak 294.7 to 298.5 mV, peaking 2.03 to 2.11 us; twice full scale at slow_cold: out
       within 3 mV after 222 us (records, extracted CSA)
   * - D6
     - Comparator block bench lost its bias cases.
     - minor
     - benches/comparator_block.sp with nominal, +12%, -9%, +37% and -24% bias.
     - records/blocks.toml
     - every decision right and held at five corners; supply current 2.9 to 5.1 uA enabled
   * - D7
     - A full-scale pulse leaves out 37 to 40 mV low 100 us later.
     - rate limit
     - No redesign; room left beside M_f for a matched pole-zero network (about 13 by 15 um).
     - doublepulse and overrange benches
     - second pulse 100 us later starts 65 to 66 mV low, height from its own start 0.99; rate limit one
       full-scale pulse every 175 us, in the design notes
   * - D8
     - INL 4.46% and 2.41% at 1.71 V with C_f low.
     - blocks linearity
     - lvt input device, folding source near weak inversion, fold node at vdd - 0.17 V.
     - linearity bench at every corner and crossing
     - 0.25 to 0.82% on the extracted CSA at all eleven corners, after a wider output cascode (XMp2), with
       XMp4 widened to hold the fold node at vdd - 0.17 V, gave back the loop gain that the final shaper's load took at the top of the swing
   * - D9
     - The CSA in reset had 16 to 34 degrees; other loops had no run.
     - risks every row
     - 5 MOhm in series with the reset switch and C_z across it; leakage loop damped by 4 MOhm in series with its
       integrator.
     - loop_reset (own row), leakstep, servo_loop, vtref_loop
     - reset 87.5 to 91.8 deg on the extracted CSA at all eleven corners; leakage loop 61.8 to 73.0 deg, servo
       90.9 to 101.3 deg, reference 53.2 to 73.2 deg (records)

Review of the drawn CSA and of the plan's second revision
---------------------------------------------------------

The drawn CSA was run through CI and its noise split by device, and the second revision of the plan (trimmed
and second shaping time, pole-zero network, peak-and-hold) was read against the specification. Rows that belong
to the peak-and-hold stage or to the front end rebuilt on a pole-zero network are open until those are built,
and say so. Figures are from the extracted CSA with the other blocks as schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - E1
     - 25 us after full scale out is 24 to 85 mV from the baseline; the 14 us differentiator alone leaves 0.2 of
       the peak there.
     - stretch row missed; rate
     - The front end rebuilt on a pole-zero network, with the rebuild of the front end.
     - pulse bench tail_mv at every corner; pulse-pair and over-range records
     - open, for the front-end rebuild. Today the tail is 41 to 55 mV 25 us after full scale in the 2 us mode and 41 to 47 mV 12.5 us after it in the 1 us mode over the corners of ``make record-crossings``.
   * - E2
     - ENC 640 e- at tt, a quarter of the noise power from bias-filter resistors.
     - stretch row missed
     - Filter poles far below the band and resistors off the input node, with the front-end rebuild.
     - enc bench; a .noise contribution table in the design notes
     - open, for the front-end rebuild. ENC 637 e- at tt in the 2 us mode and 572 e- in the 1 us mode (enc bench, ``make record-crossings``).
   * - E3
     - Peaking 1.6145 and 2.5837 us at the two locked crossings, 0.6% and 0.8% inside the window.
     - risks peaking
     - Shaping time trimmed against the clock: R_d and R_i switched by a 4-bit code (0.76 to 1.36 of nominal R in
       steps of 0.04) that a replica of R_i C finds at power-up in cycles 4 to 11.
     - ``make record-crossings`` at all eleven corners in both modes; own rows peaking_trimmed (1.85 to 2.25 us)
       and tau_error at the five locked corners
     - 2 us mode: peaking 1.905 to 2.049 us at all eleven corners (channel bench at the code it finds); codes 0 to 11; replica error -3.1 to -6.5% (``make record-crossings``)
   * - E4
     - The long-reset record's settling measure needs both 1 mV crossings and prints nothing when csa_out settles
       from one side.
     - record missing
     - The channel bench takes the last time that csa_out is more than 1 mV from its final value, from either
       side.
     - ``make record-longreset``
     - after a 1 ms reset csa_out is within 1 mV of its final value 458 us after rst_n rises; the 10 ms run did not finish in 90 minutes and is listed (``make record-longreset``)
   * - P1
     - The rebuilt shaper's plain follower would pin d near 1.3 V while its gain needs a 0.96 V step at d.
     - blocks function, linearity (rebuilt front end)
     - A gain stage of about 4 after R_2 C_2, with the lvt follower as its output device.
     - pulse bench d's peak at slow_cold and slow_cold_lowrc; linearity bench
     - open, for the front-end rebuild; today's shaper has no such stage
   * - P2
     - The pole-zero network would move the baseline by 68 mV per nA of leakage; tsel reaching the shaper directly
       would move out by 31 to 41 mV without a new calibration.
     - blocks baseline
     - The leakage taken from in by a sink (front-end rebuild). tsel latched while rst_n is low and the shaper
       driven from the latch, tsel_q (built).
     - logic bench with tsel changed while running; own leakage row after the rebuild
     - tsel latch built: the logic bench's cases change tsel before, during either search and after done, and
       tsel_q moves only at the next rst_n (failures 0, ``make test``); the leakage part is open for the rebuild
   * - P3
     - Gate oxide on the replica node would be depleted at the comparator's input range and move with threshold.
     - risks peaking at fast_hot
     - Replica capacitor of 2.6 pF MIM and gate oxide as nfet_01v8 with its gate on vdd and its channel on the node,
       inverted over the node's whole 0.33 to 0.65 V; the code covers 0.76 to 1.36 of nominal R.
     - tautrim and pulse benches at all eleven corners (``make record-crossings``)
     - codes 0 to 11 over the eleven corners, replica error -3.1 to -6.5%, and the 2 us mode's peaking within 1.905 to 2.049 us at every one of them (``make record-crossings``)
   * - P4
     - Part of the peaking time does not scale with R, so halving the resistors does not give 1 us.
     - risks the 1 us mode's own rows
     - Each resistor keeps a fraction f = 0.39 in the 1 us mode, set from the pulse bench; each mode has its own
       gain and time constants in the model. The C_pz part belongs to the front-end rebuild.
     - pulse bench at tsel high at every corner; own rows peaking_1us, enc_1us, linearity_1us; model_peaking_1us
     - 1 us mode: 0.914 to 1.121 us at the eleven corners (channel bench); slow_cold_lowrc misses the 0.95 us aim of the crossing record and is listed; the own rows (0.8 to 1.3 us, ENC, INL) are met at the five locked corners
   * - P5
     - The pdh would arm on the calibration steps and on noise maxima of the baseline.
     - blocks the pdh
     - A continuous threshold about 5 sigma above the baseline; pdh_rst high and valid low until after done.
     - pdh bench with a seeded PWL noise source; channel bench through calibration
     - open, for the peak-and-hold stage
   * - P6
     - The pole-zero network hides the CSA's return only while the CSA is linear.
     - the datasheet's rate figures
     - Rate stated from the CSA; the rebuilt M_f returns full scale in 24 to 48 us.
     - pulse pairs 30 and 100 us apart and twice full scale, on each front end
     - open, for the front-end rebuild; today's rate limit is in the design notes (``make record-overrange``, made
       on the previous revision)
   * - P7
     - ack sampled at 50 kHz misses short pulses, and a late ack would drop the next valid.
     - blocks the pdh's dead time
     - ack is a level held until valid falls.
     - logic bench with ack widths from 1 to 60 us
     - open, for the peak-and-hold stage
   * - P8
     - The shaper input stage's bias-current noise enters pz divided only by N.
     - risks ENC (rebuilt front end)
     - Counted in the noise budget.
     - enc bench, contribution table
     - open, for the front-end rebuild

Review of the trimmed and second shaping time
---------------------------------------------

The revision with the shaping-time trim and the 1 us mode was run through CI on a clean clone and its heaviest
decks rerun alone with another solver and step cap. F1 and F2 are mended here; F3 and F4 go with the peak-and-hold
stage, F5 and F6 with the front-end rebuild.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - F1
     - CI took 3,267 s on 8 cores and about 18,600 CPU seconds, over the 7,200 s in which a 2-core machine must
       land it.
     - blocks every landing on a smaller machine
     - KLU in the transient decks, a 50 ns step cap in the decks that start from an operating point, and the four
       supply-step power-ups merged into one run with four steps and their returns. No row, corner, mode, sample
       or fault was dropped.
     - clean-clone ``.ci/run``, CPU seconds and wall time
     - 6,753 CPU seconds and 1,372 s on 8 cores, SIGNOFF PASS on both configurations (README)
   * - F2
     - doc/pulse_corners_1us.png was missing and doc/pulse_corners.png showed the untrimmed revision.
     - documents wrong
     - Every plot redrawn from the clean-clone run that the README quotes.
     - ``make plots``
     - redrawn from that run
   * - F3
     - At slow_cold the model's trim fit gives an untrimmed offset far from the circuit's, and the model's own
       search ends at code 0 against the circuit's 25.
     - model wrong at a corner
     - Fix the fit; own rows for the model's untrimmed offset and trim code at every locked corner in both modes.
     - model bench
     - open, for the peak-and-hold stage; the CI run still shows model code 0 at slow_cold (2 us) and 23 against
       25 at slow_cold_lowrc (1 us)
   * - F4
     - Several datasheet and README records were made before the shaping-time trim.
     - documents stale
     - Rerun each record that the trim or the pdh can move.
     - the records named
     - open, for the peak-and-hold stage; the supply-step record is rerun on this revision
   * - F5
     - The 1 us mode peaks at 0.914 us at slow_cold_lowrc, and the reset-loop run at fast_hot_highrc with tsel high
       found no unity crossing.
     - risks the 1 us mode's margin
     - Re-centre the 1 us mode on the rebuilt shaper and run the reset loop in both modes at every crossing.
     - crossing record in both modes
     - open, for the front-end rebuild
   * - F6
     - The shaping-time code lands at 0 at fast_hot_highrc and at 0 or 1 at the high-R crossings, with four codes
       unused at the top.
     - minor; risks the peaking window at high R
     - Centre the code range on the corners once the replica is all MIM.
     - tautrim bench at all eleven corners
     - open, for the front-end rebuild
   * - F7
     - The INL rows named neither their line nor their charges, and other lines read higher at slow_cold_lowrc.
     - documents unclear
     - The datasheet names the least-squares line and its six charges.
     - none, documents only
     - closed
