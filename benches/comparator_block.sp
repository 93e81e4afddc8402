comparator alone at nominal and shifted bias: trip point, decisions at 1 mV held through reset, supply current

* Gear and tight tolerances: the latch decides in under a nanosecond, and looser steps gave a false 1 mV offset.
.option method=gear reltol=1e-4 trtol=1
.param clk_edge=5n
.param ibscale=1
.param vref=0.6
.param tperiod=20u
.param tenable=40u
.param tramp=60u
.param ncycles=60
.param tcheck={tramp+ncycles*tperiod}
.param tdisable={tcheck+9*tperiod}

* SUPPLIES
* The comparator has its own source so that its supply current can be read.
Vdd vdd 0 {vdd}
Vdd_cmp vdd_cmp 0 {vdd}

* BIAS
* A unit diode and four unit sinks of the reference's own geometry stand in for its comparator output.
Ibias vdd bias_gate {0.5u*ibscale}
XMbias_diode bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference core
XMbias_1 ib_sink bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four sinks, 2 uA together
XMbias_2 ib_sink bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMbias_1
XMbias_3 ib_sink bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMbias_1
XMbias_4 ib_sink bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMbias_1
Vm_ib ib ib_sink 0
Cw_ib ib 0 40f

* CLOCK AND ENABLE
* Rising clock edges at multiples of tperiod, evaluation on the falling edge half a period later.
* cmp_en rises after the first clock edge and falls after the fixed inputs, so the clock runs while disabled.
Vclk clk_source 0 pulse(0 {vdd} {tperiod-clk_edge/2} {clk_edge} {clk_edge} {tperiod/2-clk_edge} {tperiod})
Rclk clk_source clk 1k
Ven en_source 0 pwl(0 0 {tenable} 0 {tenable+10n} {vdd} {tdisable} {vdd} {tdisable+10n} 0)
Ren en_source cmp_en 1k

* INPUT NETWORK
* inp ramps from vref - 3 mV to vref + 3 mV over ncycles clock periods, then sits at vref + 1 mV,
* vref - 1 mV and vref + 1 mV for three periods each.
Vramp ramp 0 pwl(0 {vref-3m} {tramp} {vref-3m} {tcheck} {vref+3m}
+ {tcheck+0.1u} {vref+1m} {tcheck+3*tperiod} {vref+1m} {tcheck+3*tperiod+0.1u} {vref-1m}
+ {tcheck+6*tperiod} {vref-1m} {tcheck+6*tperiod+0.1u} {vref+1m})
XRls ramp inp 0 sky130_fd_pr__res_high_po_0p35 l=15.66 $ the shaper's R_ls
Cadc inp 0 2p
Cw_inp inp 0 40f
Vref vref_source 0 {vref}
Rref vref_source inn 5k

* DEVICE UNDER TEST
Xcmp vdd_cmp 0 inp inn clk cmp_en comp ib comparator

* The symmetric operating point leaves the SR latch metastable and drawing crowbar current until the
* first evaluation, so start it from a defined state.
.ic v(xcmp.hold_p)=0 v(xcmp.hold_n)={vdd}

* LOGIC INPUT
XMload_n comp_b comp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as the logic's input
XMload_p comp_b comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, balanced

.control
set num_threads=1
set noaskquit
save v(comp) v(inp) v(inn) v(ramp) v(vref_source) v(vdd_cmp) i(vdd_cmp) i(vm_ib)
let tperiod = 20u
let tenable = 40u
let tramp = 60u
let ncycles = 60
let tcheck = tramp + ncycles * tperiod
let tdisable = tcheck + 9 * tperiod
let tstop = tdisable + 3 * tperiod
let sentinel = 1e9

* CASES
* +12% and -9% are the plan's spread of the reference. +37% and -24% are its current at slow_cold_lowrc and
* fast_hot_highrc against tt.
* cases: 1 nominal, 2 bias +12%, 3 bias -9%, 4 bias +37%, 5 bias -24%
foreach case 1 2 3 4 5
  set suffix = ""
  alterparam ibscale = 1
  if $case = 2
    set suffix = "_ib_hi"
    alterparam ibscale = 1.12
  end
  if $case = 3
    set suffix = "_ib_lo"
    alterparam ibscale = 0.91
  end
  if $case = 4
    set suffix = "_ib_max"
    alterparam ibscale = 1.37
  end
  if $case = 5
    set suffix = "_ib_min"
    alterparam ibscale = 0.76
  end
  reset
  tran 20n $&tstop 0 20n
  let vsupply = v(vdd_cmp)
  let vhigh = 0.9 * vsupply[0]
  let vlow = 0.1 * vsupply[0]
  let vhalf = 0.5 * vsupply[0]

  * SUPPLY AND BIAS CURRENT
  let t_off0 = 5u
  let t_off1 = tenable - 1u
  let t_after0 = tdisable + tperiod
  let t_after1 = tstop
  let idd_off = sentinel
  let idd_on = sentinel
  let idd_after = sentinel
  let i_bias = sentinel
  let i_bias_off = sentinel
  let i_bias_after = sentinel
  meas tran idd_off avg i(vdd_cmp) from=$&t_off0 to=$&t_off1
  meas tran idd_on avg i(vdd_cmp) from=$&tramp to=$&tcheck
  meas tran idd_after avg i(vdd_cmp) from=$&t_after0 to=$&t_after1
  meas tran i_bias_off avg i(vm_ib) from=$&t_off0 to=$&t_off1
  meas tran i_bias avg i(vm_ib) from=$&tramp to=$&tcheck
  meas tran i_bias_after avg i(vm_ib) from=$&t_after0 to=$&t_after1
  let ib_ua = 1e6 * i_bias
  let idd_on_ua = -1e6 * idd_on
  let idd_on_own_ua = idd_on_ua - ib_ua
  let idd_off_na = -1e9 * idd_off
  let idd_off_own_na = idd_off_na - 1e9 * i_bias_off
  let idd_after_na = -1e9 * idd_after
  let idd_after_own_na = idd_after_na - 1e9 * i_bias_after

  * KICKBACK ON BOTH INPUTS
  let dist_inp = v(inp) - v(ramp)
  let dist_inn = v(inn) - v(vref_source)
  meas tran kick_inp_max max dist_inp from=$&tramp to=$&tcheck
  meas tran kick_inp_min min dist_inp from=$&tramp to=$&tcheck
  meas tran kick_inn_max max dist_inn from=$&tramp to=$&tcheck
  meas tran kick_inn_min min dist_inn from=$&tramp to=$&tcheck
  let kick_inp_mv = 1000 * max(kick_inp_max, -kick_inp_min)
  let kick_inn_mv = 1000 * max(kick_inn_max, -kick_inn_min)

  * TRIP POINT ON THE RAMP
  * The trip is the mean input of the first evaluation read high and the one before it. It counts only if
  * the first evaluation on the ramp reads low and the decisions change once along the ramp.
  let vd = v(inp) - v(inn)
  let k = 3
  let kend = ncycles + 3
  let trip = sentinel
  let changes = 0
  let first_low = 0
  let last = 0
  let vd_prev = sentinel
  while k lt kend
    let t_fall = k * tperiod + tperiod / 2
    let t_read = (k + 1) * tperiod
    let decision = sentinel
    let vd_fall = sentinel
    meas tran decision find v(comp) at=$&t_read
    meas tran vd_fall find vd at=$&t_fall
    let high = 0
    if decision gt vhalf
      let high = 1
    end
    if k eq 3
      if high eq 0
        let first_low = 1
      end
    else
      if high ne last
        let changes = changes + 1
        if high eq 1
          if trip eq sentinel
            let trip = (vd_fall + vd_prev) / 2
          end
        end
      end
    end
    let last = high
    let vd_prev = vd_fall
    let k = k + 1
  end
  let trip_found = 0
  if first_low eq 1
    if changes eq 1
      let trip_found = 1
    end
  end
  let trip_mv = 1000 * trip

  * FIXED INPUTS AND HOLD
  * Each decision at +1 or -1 mV must sit within 10% of a rail from 1 us after its evaluation through the next
  * reset half, across the rising edge at which the logic reads it, up to 100 ns before the next evaluation.
  let right = 0
  let held = 0
  let j = 0
  while j lt 9
    let kc = ncycles + 3 + j
    let t_hold0 = kc * tperiod + tperiod / 2 + 1u
    let t_hold1 = (kc + 1) * tperiod + tperiod / 2 - 100n
    let t_read = (kc + 1) * tperiod
    let want = 1
    if j gt 2
      if j lt 6
        let want = 0
      end
    end
    let decision = sentinel
    let comp_min = sentinel
    let comp_max = sentinel
    meas tran decision find v(comp) at=$&t_read
    meas tran comp_min min v(comp) from=$&t_hold0 to=$&t_hold1
    meas tran comp_max max v(comp) from=$&t_hold0 to=$&t_hold1
    let got = 0
    if decision gt vhalf
      let got = 1
    end
    if got eq want
      let right = right + 1
    end
    if want eq 1
      if comp_min gt vhigh
        let held = held + 1
      end
    else
      if comp_max lt vlow
        let held = held + 1
      end
    end
    let j = j + 1
  end
  let pm1mv_ok = 0
  if right eq 9
    let pm1mv_ok = 1
  end
  let hold_ok = 0
  if held eq 9
    let hold_ok = 1
  end

  * FIGURES
  if trip_found eq 1
    echo "trip_mv$suffix = $&trip_mv"
  end
  echo "trip_found$suffix = $&trip_found"
  echo "pm1mv_ok$suffix = $&pm1mv_ok"
  echo "hold_ok$suffix = $&hold_ok"
  echo "ib_ua$suffix = $&ib_ua"
  echo "idd_on_ua$suffix = $&idd_on_ua"
  echo "idd_on_own_ua$suffix = $&idd_on_own_ua"
  echo "idd_off_na$suffix = $&idd_off_na"
  echo "idd_off_own_na$suffix = $&idd_off_own_na"
  echo "idd_after_na$suffix = $&idd_after_na"
  echo "idd_after_own_na$suffix = $&idd_after_own_na"
  echo "kick_inp_mv$suffix = $&kick_inp_mv"
  echo "kick_inn_mv$suffix = $&kick_inn_mv"
end
.endc
.end
