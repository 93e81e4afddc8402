# Design notes

Failures met while building the first cut of the channel, with their cause and the fix. Figures are from
`signoff sim` runs of the schematic at the corner named; none of them is an extracted figure.

## Kit and simulator

- **pfet_01v8 needs about 1 V of V_SG.** At 1 uA and W=10 it takes 0.87 V (L=0.35), 1.0 V (L=1) and 1.07 V (L=2) at tt, and
  0.1 to 0.15 V more at slow_cold. A PMOS diode fed from the reference therefore sits 0.9 to 1.1 V below vdd, and a
  PMOS pair with its gates at 0.6 V has almost no tail headroom at 1.71 V. Fixes: the shaper's servo uses an
  nfet_01v8_lvt pair; the comparator's preamp is a wide L=1 pfet pair in its own well, whose source sits 0.2 V below
  vdd at slow_cold; the reference drives its resistor from the mirror instead of from a follower.
- **Narrow long nfets fail the ss model check.** w=0.42 at l=16 to 20 stops ngspice with "Pclm is not positive" at
  ss, which voided the whole channel run at slow_cold (it came from the DAC's cascode diode). Fix: every long device is
  at least w=1, and longer ones are series stacks. nfet_01v8 has no model above l=20.
- **.noise aborts when its input source has no ac value**, and says "too many iterations without convergence", which
  reads like a convergence failure. Fix: the enc bench gives the reference source `ac 1`; the figure is output noise.
- **A MOS capacitor was wired with its gate on vss.** The kit's pin order is d g s b; C_i was 4.6 fF instead of
  165 fF, and peaking fell to 1.04 us. Fix: gate on the integrator node.
- **Trapezoidal steps flipped held comparator decisions.** At the rising clock edge the StrongARM output changed from
  0 to 1 in one 0.4 ns step while nothing at its inputs moved, and the search ended 34 mV low at tt. With Gear and
  `reltol=1e-4 trtol=1` the same circuit holds. Fix: the channel, trim and comparator decks use Gear.
- **`vdd` in a control section is the node vector, not the parameter**, once a transient has run. The code and power
  figures were printed as whole waveforms. Fix: the decks pass the supply as `.csparam supply`.
- **`shift` and `scale` are ngspice names.** A vector named `shift` could not be read back, and a loop variable named
  `scale` took the kit's scale option. Both were renamed.

## CSA and its feedback

- **The shaper loaded the CSA to a loop gain of 4 in the band.** With C_d = 4 pF and R_d = 825 kOhm the CSA saw about
  450 kOhm across 50 kHz to 1 MHz, and 20% of the charge was lost. Fix: C_d = 1 pF and R_d, R_i in the MOhm range;
  loop gain at 50 kHz is now 25 to 31 dB.
- **The CSA compressed 15% at full scale.** The PMOS cascode ran out of V_SD near 1.3 V, and R_out fell from 3.9 MOhm
  to 1.2 MOhm. Fix: an NMOS cascode on the input device (the fold node then sees only the folding source's ro), an
  L=2 cascode, the fold node raised to vdd - 0.26 V, and tau_d/tau_i near 5, so a 0.6 V step gives 300 mV at out.
- **A lone feedback MOS gave a 0.2 nA excess during a pulse.** nfet_01v8 at w=1, l=20 carries 16% more at 0.7 V of
  V_DS than at 0.1 V. Fix: a self-cascode (w=1, l=4 under w=4, l=1 on the same gate); the excess is now 0.037 nA at
  tt, two microseconds after a full-scale pulse.
- **The leakage loop's pair coupled 10 fF across C_f.** Its in-side gates sat on `in`, and the shared tail node linked
  them to fb. Fix: those gates sit on the input replica `in_rep`.
- **The preset dumped charge into the input.** A replica diode switched onto `in` only during reset carried about
  10 fC into `in` at release, and csa_out fell 0.16 V below `in`. Fix: the replica runs from its own input replica and
  never switches; only a short pfet joins its gate node to vg during reset.
- **The preset was too slow from a cold start.** The replica gate and C_lk charged at 44 nA, and vg had reached 0.75 V
  of 1.1 V when reset ended, so csa_out railed. Fix: a shorter M_f (its replica then has a third of the gate area) and
  half of C_lk to vdd, so the supply ramp lifts vg most of the way; vg settles by 50 us.
- **The replica under-preset by 20 to 40%.** Its w=5 devices had a different narrow-width threshold from M_f's w=1.
  Fix: 42 units of M_f's own geometry; the preset now lands within -5% and +6% of the final gate drive over the corners.
- **The bias-filter resistor set the noise: ENC 1830 e- at tt.** 2 MOhm of res_high_po at the folding source's gate,
  times gm_p1 of 4 mS, is 0.7 nA/rtHz below the filter pole, against 9 pA/rtHz from the input device. Above its pole an
  RC leaves sqrt(4kT/R)/(2 pi f C). Fix: 10 MOhm with 45 pF of PMOS gate to vdd, shorted during reset so power-up
  stays fast, and 1 MOhm filters on the two cascode gates and the output sink. ENC is now 647 to 680 e-.
- **The poly resistors do make noise in these models.** The .noise contributions of a schematic run at tt list each
  res_high_po body as a thermal source (the bias filter's was the largest above), so the enc figure includes them.

## Shaper

- **The differentiator did not differentiate.** R_d returned its current into v_b, a 4 MOhm and 5 pF node, so v_b
  followed the pulse and tau_d looked like 30 us. Fix: the servo OTA drives v_b directly; the replica follower senses
  v_b, C_vb is the servo's dominant pole, and v_b is about 27 kOhm against R_d.
- **The R_d shunt had to be a PMOS.** d rests near 1.3 V, where an NMOS with its gate at vdd is off at slow_cold.

## Reference, DAC and comparator

- **The textbook Vt reference sat in triode** at 1.71 V, because a PMOS diode plus V_GS does not fit. The mirror now
  feeds the resistor directly and a long nfet turns the loop back. That loop first oscillated near 60 MHz; a long
  narrow turn-back device and a 4 pF Miller capacitor give 55 to 66 degrees.
- **A start-up inverter sensing the resistor node** locked into an oscillation at slow_cold with a 10 us ramp. It now
  senses the mirror gate and injects into the V_GS node through a PMOS.
- **StrongARM kickback** moved the 500 kOhm preamp outputs by 0.3 V, which put 0.8 mV on vref. 0.47 pF of MIM on each
  preamp output brought it to 0.14 mV.
- **The SR latch starts metastable** from a symmetric operating point and drew 120 uA at fast_hot until the first
  evaluation; the comparator bench starts it with `.ic`.
- **DNL read 1.2 LSB** from trapezoidal ringing in the source that held out during the DAC sweep; Gear removed it.

## Corner crossings and the repairs after them

These notes come from `signoff sim` runs of the schematic at the corner named, on the circuit as repaired.

- **The top of the CSA swing ran out at 1.71 V with C_f low** (ss, -20 C and ff, 60 C, both with R and C low).
  The fold node sat 0.27 V below vdd and a full-scale step took csa_out to 1.36 V, which left the output cascode
  0.08 to 0.12 V of V_SD, and INL was 4.46% and 2.41%. A wider folding source (48 units near weak inversion) and
  a smaller XMp4 raised the fold node to vdd - 0.17 V, which gained 0.09 V and took INL to 2.1% and 1.0%. Wider
  output cascodes lowered the fold node again and gained nothing. The lvt input device then moved in from 0.58 V
  to 0.48 V and the whole swing down with it, which left the output cascode 0.23 V at the top and gave INL 0.53%
  and 0.33%. ENC fell at the same time (585 e- at tt against 666 e-).
- **The lvt input put the output sink's cascode in triode.** csa_out now rests at 0.52 V at fast_hot, and with
  vbn2 at 1.17 V XMn2 had 0.22 V of V_DS against a V_dsat of 0.26 V. Loop gain at 50 kHz fell to 14.9 dB. A
  wider diode XMn3 brought vbn2 to 0.96 V and a wide XMn2 keeps its V_GS low, so both sink devices keep about
  0.1 V of margin and the loop gain is back at 22.9 to 25.9 dB.
- **The CSA in reset had 30 to 39 degrees.** The reset switch closes the loop at unity feedback through its few
  kOhm into the 20 pF detector, a pole near 2 MHz, under a 22 MHz crossover. A 5 MOhm res_high_po in series puts
  the zero of the reset path, 1/(2 pi R C_f), near 0.9 MHz, so above it the loop sees the same C_f divider as in
  measuring mode. Margin in reset is now 72 to 76 degrees and C_f still discharges with R C_f, about 0.2 us.
  The price is that the detector charges through 5 MOhm at power-up, about 60 us at tt, which the wait covers.
- **Half of the leakage integrator sat on vdd.** Moving it to the input replica removed the supply path, but the
  replica's 45 nA then needed over 100 us to charge 10 pF, so the channel railed after reset. A small buffer, on
  only in reset, now copies the replica's gate level onto the integrator. It first drove vg itself: once a series
  resistor was added to the integrator (below), its plate lagged vg by 40 us and fell 17 mV short, and csa_out
  railed at slow_cold. The buffer now drives the integrator plate, and vg follows it through the resistor at no
  current.
- **The leakage loop rang.** A 2% leakage step gave 29% overshoot on M_f's gate at tt, about 40 degrees. 4 MOhm
  in series with the integrator (XRlz) adds a zero near 4 kHz, and the overshoot is now 3 to 8%. The pair's tail
  across it moves vg by only 2 mV during a pulse, and INL stayed under 0.06% at tt.
- **The input replica read 6 mV below the input** once both were lvt. As a diode it sits at a higher V_DS than the
  input device, so at equal current density its V_GS is lower. XMinr runs 11% above the input's density.
- **A supply step moved the CSA input.** With the integrator off vdd, a 10 mV step in 1 us still moved out by
  7.6 mV. The CSA's input moved 2.4 mV per volt of supply above 1 kHz, which C_det/C_f of about 600 turns into
  1.3 V/V at csa_out. The cause was the 10 MOhm bias filter's own capacitance, 0.19 pF to the substrate at the
  folding source's gate against 45 pF to vdd, so the gate lagged the supply. With XRbf and XRfp over an n-well on
  vdd the input moves 0.25 mV/V and a 10 mV step moves out by under 3.5 mV, baseline error included.
- **The preset is a few mV off the final gate level**, in a direction that changes with corner. The loop's slew
  (0.5 nA on 10 pF) then sets csa_settle_us, 330 to 486 us after rst_n on the extracted CSA, against the 320 us
  wait. The search does not depend on it. During each comparison the R_d shunt holds d on v_b, and between
  comparisons a drift of 1 mV in 100 us on csa_out reaches d as its slope times tau_d, about 0.14 mV. The trim
  bench, which drives the shaper from a settled source and has no CSA, lands the same code as the channel at all
  five locked corners (28, 25, 30, 25 and 31), with final baselines within 0.4 mV of each other
  (`make record-settle`).

## After the final shaper and the drawn core

These come from `signoff sim` runs on the extracted CSA unless marked as schematic.

- **The CSA in reset fell to 15 to 28 degrees.** The final shaper's larger C_d loads csa_out more, and the
  measuring-mode crossover fell to about 1.2 MHz, close above the 0.9 MHz zero of the 5 MOhm reset path, so
  the reset loop crossed over while its feedback still fell at 20 dB a decade. A longer resistor (about
  15 MOhm) would have moved the zero, but the detector charges through it at power-up. C_z, a 5.5 by 5.5 um
  MIM across the resistor, moves the zero to about 0.3 MHz instead. It floats outside reset, since its only
  paths are the resistor and the open switch. The reset loop now crosses at 2.2 to 3.3 MHz with 87 to 92
  degrees at the five locked corners (loop_reset bench, each corner).
- **INL reached 1.08% at slow_cold_lowrc.** A full-scale step takes csa_out to 1.37 V (schematic) there, and
  the input then moved 85 uV at 150,000 electrons against 9 uV at 30,000, so the open-loop gain fell by half
  at the top of the swing. The output cascode XMp2 at w=60 ran at an inversion coefficient near 4.5 with a
  saturation voltage near 0.16 V, and had 0.165 V. Attempts, schematic, slow_cold_lowrc:
  - a wider XMp4 alone, which raises the fold node: w=7 gave 1.84%, w=8 1.63% (2.19% before); w=10 and
    wider starved the folding source and the channel gain fell by 7 to 30%, so these INL figures meant little;
  - a longer folding source (l=1.5 and 2) raised its saturation voltage and gave 2.91% and 3.29%;
  - a wider XMp2 (w=120 to 240) with XMp4 at w=8 to 10 gave 1.16 to 1.44% at the same gain.
  XMp2 is now w=180 in 12 fingers and XMp4 w=10, which holds the fold node at vdd - 0.17 V (1.538 V at
  slow_cold_lowrc and 1.626 V at tt, schematic operating point) against the wide XMp2's lower V_GS, so the gain
  comes from XMp2's lower saturation voltage and not from a higher fold node. On the extracted CSA INL is 0.82% at slow_cold_lowrc and
  0.25% at fast_hot_highrc.
- **C_z pulled the gain down by 5%.** rst_mid now follows in, so the 0.86 fF between the fb and rst_mid
  wiring adds to C_f, and the typical peak fell from 299 to 285 mV. C_f went from 3.9 to 3.8 um square, and
  the pulse bench gives 296.6 mV at tt.

## Shaping-time trim and the 1 us mode

The figures in this section come from ngspice runs of the benches named, on the extracted CSA, at the corner
named. Those marked "hand run" were made outside signoff with the same kit files and the same netlists, while the
circuit was being sized; the others are `signoff sim` runs of the committed files.

- **The switches' junctions at i slowed the integrator.** With the switched segments of R_i at the i end, the
  transmission gates added their junctions and channels to C_i, and the pulse at code 6 (nominal R) peaked at
  2.33 us instead of 2.07 us, with the peak 3% low (hand run, tt). The switched segments of R_i now sit at d and
  those of R_d at v_b, where 3 pF and 5 pF swamp them; d rises at most 0.13 V above a 1.71 V supply, too little to
  open a junction. C_dg went from 0.82 to 0.70 pF in the same change to bring the peak back to 296 mV; the two
  changes were made together, so their shares of the gain are not separated.
- **Enabling the second comparator at each charge kicked the replica by 0.1 V.** The preamp's tail switch
  couples through the 400 um2 input pair's gate, and the replica node jumped from 0.342 to 0.45 V within 2 us
  of tau_en rising (hand run, tt). The comparator is now enabled and biased from reset until done, and only the
  charge path follows tau_en. The threshold node still moves by about 2 mV while the node charges, as the input
  pair's gate charge shifts from one side to the other; it is the same at every code and corner.
- **The comparator's input capacitance is not flat below its input range.** With inn at 0.5 V, inp sees 2.1 pF
  at 0 V, 0.48 to 1.04 pF at 0.2 V depending on the corner, and 0.1 to 0.8 pF between 0.3 and 0.55 V, where
  tt, ss and ff agree within a few percent (hand runs, AC at 10 kHz). The replica therefore charges from a start
  level of 4/21 of vdd towards 8/21 and is compared at 6/21, all inside that range, and its 11.9 pF makes the
  comparator's share about 3%.
- **Gate oxide on the replica node would be depleted.** An nfet_01v8 with its gate on a node at 0 to 0.5 V gives
  113 to 285 fF for 50 um2, against 389 fF at 1.3 V where the shaper's C_i sits (hand runs). With its gate on
  vdd and its channel on the node it gives 463 to 513 fF over 0 to 0.6 V, equal at tt, ss and ff within 0.5%.
  The replica's oxide is built that way. A pfet_01v8 with its gate on the node lost 20% at 0.5 V at ss, -20 C.
- **The search truncates.** The logic keeps the largest code whose replica is still short of its target, so the
  code found is up to one step below the nearest one. The replica's capacitance is sized so that its target sits
  half a step above the code nearest the 2.05 us centre, which turns the truncation into rounding at tt.
- **The shaper's MIM share.** Moving the MIM corner alone (cap high, R typical) moved the peaking by 2.2% and the
  R corner alone by 13% (hand runs, tt), so the MIM carries about 0.23 of the time constant that sets the
  peaking, and the replica's capacitor is 2.6 pF of MIM in about 11.9 pF.
- **d_cosim failing to load its library is not an ngspice error.** A deck whose $ROOT was left unexpanded ran
  on without the logic: tau_en never rose and the code stayed at 0. The command bench counts "cannot open" and
  "failed" lines of the log as failures.
- **signoff requires each cell's schematic to hold every subcircuit it uses** other than listed cells, so the
  switched resistor that the shaper and tautrim share is a cell of its own (spice/rtrim.spice).
- **ngspice keeps the last .param of a name.** A parameter written after a deck's own .param line does not
  override it, so the command bench replaces the value in the deck's line instead.
- **A gmin-stepping warning is not a failure.** The first crossing record lost ten runs at fast_hot_highrc and one
  at ff_hot_lowv_lowrc because the command bench took "Warning: Dynamic gmin stepping failed" for an error,
  although true gmin stepping then found the operating point. Warning lines no longer count, and those runs were
  made again (appended to the record).
- **The CSA in reset has a second operating point with csa_out at the supply.** At fast_hot_highrc the
  loop_reset deck's operating point (direct Newton, then gmin stepping after a warning) landed at csa_out = 1.884 V
  and the loop read 98.5 degrees about that false point (crossing record). The channel never goes there from its
  supply ramp. The deck now sets csa_out and in near 0.45 V and skips the direct Newton step, which gives 0.428 V
  and 90.8 degrees, as the previous revision had, and it prints no figures when csa_out is more than 100 mV from
  in. With tsel high at the same corner that deck still found no unity crossing and printed nothing; this is
  listed in the record and not mended (the reset loop's own row runs with tsel low).
- **The long-reset record slowed down.** The replica's comparator now clocks through the whole reset, and the
  10 ms reset run did not finish in the record's 90 minutes. With rst_n low for 1 ms the channel lands the same codes (tcode 5, trim 28) and csa_out is last more than 1 mV
  from its final value 458 us after rst_n rises, the same as after a 20 us reset (`make record-longreset`, tt).
- **The 1 us mode spreads more than the 2 us mode.** At the code that the search finds, the 2 us mode held
  1.914 to 2.072 us over ten of the eleven corners while the 1 us mode spread over 0.914 to 1.140 us (hand runs
  of the tautrim and pulse decks, f = 0.39). If the 1 us mode kept a fixed fraction of the part that scales with
  R, the part that does not would be 0.03 us at slow_cold_lowrc and 0.32 us at fast_hot_highrc, so it is mostly
  the CSA's rise, which slows with temperature. The resistors' body capacitance, which grows with their length
  and not with their resistance, adds a code dependence in the same direction. The fraction f = 0.39 centres the
  1 us mode; the crossing record below has the figures.

## Model and logic

- **The DAC step shrinks across the codes**, from 4.51 mV between codes 0 and 16 to 3.93 mV between 48 and 63 at
  tt, because the output devices' V_DS changes with the baseline. A straight line over all codes put the model's
  offset 2.9 mV off and slow_cold landed one code away. The model takes the offset at code 32 and the LSB from the
  slope over codes 16 to 48, and lands on the channel's codes at all five corners.
- **csa_out decays within the pulse window** (from 126 to 65 mV 27 us after 30,000 e- at tt), so out undershoots and
  a fit of the tail alone does not give tau_d. The model's time constants come from a fit of the pulse from its start
  to half height after the peak, held to the measured peaking time.
- **The model's agreement is good by construction.** Its gain is the mean of the gain ratios at 30,000 and 120,000
  e-, and 75,000 e- is their midpoint, so the smooth fall of the circuit's gain with charge (1.6% from 30,000 to
  120,000 e- at tt) cancels. A line through the origin gave 0.71% at tt. The model's peaking time is 1.1 to 1.6%
  longer than the circuit's. The model is linear, so its linearity record shows the clip and nothing of the
  circuit's INL.
- **The model's search missed the circuit's code by one at three corners.** The circuit's replica decides about a
  percent short of the ideal threshold (comparator offset, the fixed resistance in series with the chain), so a
  code whose ideal time constant is 0.1% short was rejected by the circuit and kept by the model (slow_cold:
  circuit 2, model 3). The model now takes the replica's threshold inside the bracket that the circuit's search
  found (the clock's target where it lies inside), and lands the circuit's code at slow_cold, fast_hot and
  slow_cold_lowrc in both modes (`signoff sim` of the model bench).
- **The model's baseline fit is wrong at slow_cold.** In the same runs the trim fit gave an untrimmed offset of
  -169 mV (2 us) and -42 mV (1 us) at slow_cold, where the circuit's channel shows -27.5 mV, and the model's own
  baseline search then ended at trim codes 0 and 22 against the circuit's 25. No row covers the model's trim
  code; this is open and not mended.
- **Icarus 13** crashed on a conditional whose operand came from a genvar, and `$isunknown` on a concatenation
  returned 1 for known values inside an always block. The bench uses if/else and a reduction XOR instead.

## Simulation cost

The shaping-time revision took about 18,600 CPU seconds in CI, which a 2-core machine could not land. The benches
now use KLU, and the decks that start from an operating point cap their steps at 50 ns instead of 10 ns. The four
supply-step runs, each a whole power-up, are one run that calibrates once and then steps the supply four times.
The clean-clone run that followed took 6,753 CPU seconds and 1,372 s on 8 cores (README). What we met on the way,
each from a run named in its item:

- **KLU and the step cap move the figures a little.** At tt (`signoff sim` of the pulse bench before and after)
  the peak moved by 0.04% and the tail by 0.1%. Against the crossing record made before the change, the CI run
  reads INL up to 0.02 percentage points apart (0.800 to 0.817% at slow_cold_lowrc) and peaking up to 0.002 us
  apart at the five locked corners. The pulse bench, with its shaping-time search, went from 102 to 35 s a run,
  linearity from 158 to 67 s and enc from 71 to 39 s (user time of one `signoff sim` at tt in both modes, halved).
- **A looser tolerance flips a comparator decision.** In hand ngspice runs of the trim deck that `signoff sim`
  wrote at tt (with KLU), `reltol=1e-3` cut it from 41 to 32 s but ended its search at code 27 instead of 28,
  2.88 mV from vref instead of 1.26 mV. The decks that clock the comparators keep `reltol=1e-4`. trtol 7 instead
  of 1 gave the same time points.
- **The step cap does not help a deck that calibrates.** Each clock edge takes about 220 steps while the
  comparators are enabled, and the cap acts only between edges: with a 400 ns cap the same hand run kept its 41 s.
  After done it does help, so the supply-step run uses 400 ns, which gave the step errors of a 100 ns cap to four
  digits (`signoff sim` at tt, slow_cold and fast_hot) and took 316 s at tt against 4 x 425 s for the four runs
  before.
- **The supply steps back to vdd are now measured too.** Each window runs from one step to the next, so it holds
  the return. At tt the step back from 1.89 V moves out by 4.4 mV, about as far as the step to 1.71 V (4.8 mV),
  in the CI run's waveform.

## Rate limit

A full-scale pulse leaves the CSA about 0.6 V up, and only M_f's small excess current (0.06 to 0.2 nA on C_f in
the over-range record) brings it back, so out undershoots the baseline while csa_out returns. The figures are from the over-range and double-pulse records
(`make record-overrange`, `make record-doublepulse`), extracted CSA:

- out is back within 3 mV (1% of full scale) of the baseline 151 to 172 us after a full-scale pulse at tt,
  slow_cold and fast_hot, and a 15,000 e- probe 300 us after it reads 0.98 of its height alone;
- a second full-scale pulse 100 us after the first starts 65 to 66 mV below the baseline, and its height from its
  own start is 0.99 of a single pulse;
- twice full scale at slow_cold drives csa_out to 1.50 V; the CSA is back within 10 mV after 485 us and out within
  3 mV after 222 us, and a probe 2 ms later reads 1.00.

So the channel holds its baseline to 1% of full scale for full-scale pulses at most one every 175 us (about 5,700
a second). Faster pulses keep their height from their own start, but a reading against the trimmed baseline is then
low by the undershoot. A pole-zero network matched to M_f would remove it, and the layout leaves room for one beside
M_f.

## Open

- A supply step of 180 mV in 1 us across the whole range after calibration moves out by 6.64 mV at slow_cold and
  7.64 mV at fast_hot, past the 6 mV baseline window (supply-step record, the same with a 100 ns step cap). The
  record of the revision before the shaping-time trim read 5.5 and 5.3 mV for the same steps. The own rows, 10 mV
  and from 1.8 V to either end of the range at tt, are met (1.77 and 4.77 mV).
- ENC is 637 e- at tt on the extracted CSA against the 600 e- stretch row (583 to 683 e- over the corners of the
  crossing record in the 2 us mode, 515 to 619 e- in the 1 us mode).
- The tail 25 us after a full-scale pulse is 41 to 56 mV against the 3 mV stretch row (2 us mode, crossing
  record), for the reason above; in the 1 us mode 41 to 47 mV are left 12.5 us after full scale.
- The 1 us mode peaks at 0.914 us at slow_cold_lowrc, under the 0.95 us that the crossing record aims at; its own
  row (0.8 to 1.3 us) is met at the five locked corners.
- After done the replica, its dividers and its comparator draw only leakage: 0.4 to 4 nA at tt and the cold
  corners, 185 to 282 nA at 60 C on ff (tautrim bench in the crossing record).
- The comparator's trip point has a 3 sigma of 1.36 mV over 20 mismatch samples, inside its 2 mV budget.
- The servo bench's own copy check read 0.40 mV at slow_cold with the search on in the record of the previous
  revision. On this revision it reads 7e-9 mV or less at all five locked corners with the search on and off, and
  the servo has 91.2 to 101.5 degrees (`make record-servo`).
