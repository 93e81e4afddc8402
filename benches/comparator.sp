comparator trip point, kickback, hold and enable with a stand-in out network

* Gear and tight tolerances: the latch decides in under a nanosecond, and looser steps gave a false 1 mV offset.
.option method=gear reltol=1e-4 trtol=1
.param clk_edge=5n
.param ibscale=1
.param vref=0.6
.param tperiod=20u
.param tramp=60u
.param ncycles=60
.param tcheck={tramp+ncycles*tperiod}

* SUPPLY AND BIAS STAND-IN
Vdd vdd 0 {vdd}
Vdd_cmp vdd_cmp 0 {vdd}
Iib ib 0 {2u*ibscale}

* CLOCK AND ENABLE
* Rising clock edges at multiples of tperiod, evaluation on the falling edge half a period later.
Vclk clk_source 0 pulse(0 {vdd} {tperiod-clk_edge/2} {clk_edge} {clk_edge} {tperiod/2-clk_edge} {tperiod})
Rclk clk_source clk 1k
Ven en_source 0 pwl(0 0 40u 0 40.01u {vdd})
Ren en_source cmp_en 1k

* INPUT NETWORK
* inp ramps from vref - 3 mV to vref + 3 mV over ncycles clock periods, then sits at vref + 1 mV,
* vref - 1 mV and vref + 1 mV for three periods each.
Vramp ramp 0 pwl(0 {vref-3m} {tramp} {vref-3m} {tcheck} {vref+3m}
+ {tcheck+0.1u} {vref+1m} {tcheck+3*tperiod} {vref+1m} {tcheck+3*tperiod+0.1u} {vref-1m}
+ {tcheck+6*tperiod} {vref-1m} {tcheck+6*tperiod+0.1u} {vref+1m})
XRls ramp inp 0 sky130_fd_pr__res_high_po_0p35 l=15.66
Cadc inp 0 2p
Vref vref_source 0 {vref}
Rref vref_source inn 5k

* DEVICE UNDER TEST
Xcmp vdd_cmp 0 inp inn clk cmp_en comp ib comparator

* The symmetric operating point leaves the SR latch metastable and drawing crowbar current until the
* first evaluation, so start it from a defined state.
.ic v(xcmp.hold_p)=0 v(xcmp.hold_n)={vdd}

* LOGIC INPUT STAND-IN
XMload_n comp_b comp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMload_p comp_b comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set num_threads=1
set noaskquit
let tperiod = 20u
let tramp = 60u
let ncycles = 60
let tcheck = tramp + ncycles * tperiod
let tstop = tcheck + 9 * tperiod
let tstep = 20n

* cases: 1 nominal, 2 clock edges of 50 ns, 3 bias +12%, 4 bias -9%
foreach case 1 2 3 4
  if $case = 1
    alterparam clk_edge = 5n
    alterparam ibscale = 1
  end
  if $case = 2
    alterparam clk_edge = 50n
    alterparam ibscale = 1
  end
  if $case = 3
    alterparam clk_edge = 5n
    alterparam ibscale = 1.12
  end
  if $case = 4
    alterparam clk_edge = 5n
    alterparam ibscale = 0.91
  end
  reset
  tran 20n $&tstop 0 20n

  * KICKBACK AND SUPPLY CURRENT FROM THE RAW WAVEFORMS
  let tk0 = tramp
  let dist_inp = v(inp) - v(ramp)
  let dist_inn = v(inn) - v(vref_source)
  meas tran kick_inp_max max dist_inp from=$&tk0 to=$&tcheck
  meas tran kick_inp_min min dist_inp from=$&tk0 to=$&tcheck
  meas tran kick_inn_max max dist_inn from=$&tk0 to=$&tcheck
  meas tran kick_inn_min min dist_inn from=$&tk0 to=$&tcheck
  meas tran idd_off avg i(vdd_cmp) from=5u to=39u
  meas tran idd_on avg i(vdd_cmp) from=$&tk0 to=$&tcheck
  let kick_inp_mv = 1000 * max(kick_inp_max, -kick_inp_min)
  let kick_inn_mv = 1000 * max(kick_inn_max, -kick_inn_min)
  let idd_off_na = -1e9 * idd_off
  let idd_on_ua = -1e6 * idd_on
  set kick_inp_text = "$&kick_inp_mv"
  set kick_inn_text = "$&kick_inn_mv"
  set idd_off_text = "$&idd_off_na"
  set idd_on_text = "$&idd_on_ua"
  let idd_off_own_na = idd_off_na - 2000
  set idd_off_own_text = "$&idd_off_own_na"

  * DECISIONS AND HOLD
  linearize
  let vc = v(comp)
  let vsupply = v(vdd)
  let vhalf = vsupply[0] / 2
  let vd = v(inp) - v(inn)
  let trip = 1
  let found = 0
  let hold_ok = 1
  let k = 3
  let kend = ncycles + 11
  while k < kend
    let nfall = floor((k * tperiod + tperiod / 2) / tstep)
    let nrise_next = floor(((k + 1) * tperiod) / tstep)
    let nhold0 = floor((k * tperiod + 100n) / tstep)
    let nhold1 = nfall - 5
    let hold = vc[$&nhold0,$&nhold1]
    if vecmax(hold) > vhalf
      if vecmin(hold) < vhalf
        let hold_ok = 0
      end
    end
    let kp = k - 1
    let nprev = floor((kp * tperiod + tperiod / 2) / tstep)
    let decided = vc[$&nrise_next]
    if found = 0
      if decided > vhalf
        let trip = (vd[$&nfall] + vd[$&nprev]) / 2
        let found = 1
      end
    end
    let k = k + 1
  end
  let trip_mv = 1000 * trip

  * FIXED INPUTS AT VREF +- 1 MV
  let right = 0
  let j = 0
  while j < 9
    let kc = ncycles + 3 + j
    let nf = floor((kc * tperiod + tperiod / 2) / tstep)
    let nr = floor(((kc + 1) * tperiod) / tstep)
    let want = 1
    if j > 2
      if j < 6
        let want = 0
      end
    end
    let got = 0
    if vc[$&nr] > vhalf
      let got = 1
    end
    if got = want
      let right = right + 1
    end
    let j = j + 1
  end
  let pm1mv_ok = 0
  if right = 9
    let pm1mv_ok = 1
  end

  if $case = 1
    echo "trip_mv = $&trip_mv"
    echo "trip_found = $&found"
    echo "kick_inp_mv = $kick_inp_text"
    echo "kick_inn_mv = $kick_inn_text"
    echo "hold_ok = $&hold_ok"
    echo "pm1mv_ok = $&pm1mv_ok"
    echo "idd_on_ua = $idd_on_text"
    echo "idd_off_na = $idd_off_text"
    echo "idd_off_own_na = $idd_off_own_text"
  end
  if $case = 2
    echo "trip_mv_edge50 = $&trip_mv"
    echo "hold_ok_edge50 = $&hold_ok"
    echo "pm1mv_ok_edge50 = $&pm1mv_ok"
    echo "kick_inp_mv_edge50 = $kick_inp_text"
    echo "kick_inn_mv_edge50 = $kick_inn_text"
  end
  if $case = 3
    echo "trip_mv_ib_hi = $&trip_mv"
    echo "hold_ok_ib_hi = $&hold_ok"
    echo "pm1mv_ok_ib_hi = $&pm1mv_ok"
    echo "idd_on_ua_ib_hi = $idd_on_text"
  end
  if $case = 4
    echo "trip_mv_ib_lo = $&trip_mv"
    echo "hold_ok_ib_lo = $&hold_ok"
    echo "pm1mv_ok_ib_lo = $&pm1mv_ok"
    echo "idd_on_ua_ib_lo = $idd_on_text"
  end
end
.endc
.end
