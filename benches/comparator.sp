comparator on the real out network: trip point, kick on out and vref, hold, at 5 ns and 50 ns clock edges

* Gear and tight tolerances: the latch decides in under a nanosecond, and looser steps gave a false 1 mV offset.
.option method=gear reltol=1e-4 trtol=1
.param clk_edge=5n tcode=6 tsel=0
.param vout=0.6
.param tperiod=20u
.param tramp=60u
.param ncycles=60
.param tcheck={tramp+ncycles*tperiod}

* SUPPLY
Vdd vdd 0 {vdd}

* OUT NETWORK
* The real source of out: reference, shaper with its follower and R_ls, DAC at mid code and the ADC load.
* csa_out is held at the CSA's resting level. The shaper's servo keeps its own 0.6 V, so out stays put
* while the comparator's vref input is ramped across it.
Vcsa csa_source 0 0.66
Rcsa csa_source csa_out 100k
Vservo servo_ref 0 0.6
Xref vdd 0 ibp_csa ibn_csa ib_shp ib_dac ib_cmp ib_tau vtref
Xlp ibp_csa ibp_csa vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
Xln ibn_csa ibn_csa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xshp vdd 0 csa_out out servo_ref cmp_en ib_shp tcode3 tcode2 tcode1 tcode0 tsel_q shaper
Xdac vdd 0 out ib_dac high low low low low low low trimdac
Vhigh high 0 {vdd}
Vlow low 0 0
.include benches/code_lines.spice
Cw_out out 0 40f
Cadc out 0 2p

* CLOCK AND ENABLE
* Rising clock edges at multiples of tperiod, evaluation on the falling edge half a period later.
Vclk clk_source 0 pulse(0 {vdd} {tperiod-clk_edge/2} {clk_edge} {clk_edge} {tperiod/2-clk_edge} {tperiod})
Rclk clk_source clk 1k
Ven en_source 0 pwl(0 0 40u 0 40.01u {vdd})
Ren en_source cmp_en 1k

* BENCH VREF
* vref ramps from out + 3 mV down to out - 3 mV over ncycles clock periods, then sits at out - 1 mV,
* out + 1 mV and out - 1 mV for three periods each, so the comparator sees inp - inn as in the block bench.
Vramp vref_source 0 pwl(0 {vout+3m} {tramp} {vout+3m} {tcheck} {vout-3m}
+ {tcheck+0.1u} {vout-1m} {tcheck+3*tperiod} {vout-1m} {tcheck+3*tperiod+0.1u} {vout+1m}
+ {tcheck+6*tperiod} {vout+1m} {tcheck+6*tperiod+0.1u} {vout-1m})
Rref vref_source vref 5k

* DEVICE UNDER TEST
Xcmp vdd 0 out vref clk cmp_en comp ib_cmp comparator

* The symmetric operating point leaves the SR latch metastable and drawing crowbar current until the
* first evaluation, so start it from a defined state.
.ic v(xcmp.hold_p)=0 v(xcmp.hold_n)={vdd}

* LOGIC INPUT STAND-IN
XMload_n comp_b comp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMload_p comp_b comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set num_threads=1
set noaskquit
op
let vout_dc = v(out)
set vout_text = "$&vout_dc"
setplot const
alterparam vout = $vout_text
let tperiod = 20u
let tramp = 60u
let ncycles = 60
let tcheck = tramp + ncycles * tperiod
let tstop = tcheck + 9 * tperiod
let tstep = 20n

* cases: 1 clock edges of 5 ns, 2 clock edges of 50 ns
foreach case 1 2
  if $case = 1
    alterparam clk_edge = 5n
  end
  if $case = 2
    alterparam clk_edge = 50n
  end
  reset
  tran 20n $&tstop 0 20n

  * KICKBACK FROM THE RAW WAVEFORMS
  let tk0 = tramp
  let dist_inp = v(out) - $vout_text
  let dist_inn = v(vref) - v(vref_source)
  meas tran kick_inp_max max dist_inp from=$&tk0 to=$&tcheck
  meas tran kick_inp_min min dist_inp from=$&tk0 to=$&tcheck
  meas tran kick_inn_max max dist_inn from=$&tk0 to=$&tcheck
  meas tran kick_inn_min min dist_inn from=$&tk0 to=$&tcheck
  let kick_inp_mv = 1000 * max(kick_inp_max, -kick_inp_min)
  let kick_inn_mv = 1000 * max(kick_inn_max, -kick_inn_min)
  set kick_inp_text = "$&kick_inp_mv"
  set kick_inn_text = "$&kick_inn_mv"

  * DECISIONS AND HOLD
  linearize
  let vc = v(comp)
  let vsupply = v(vdd)
  let vhalf = vsupply[0] / 2
  let vd = v(out) - v(vref)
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
    echo "kick_out_mv = $kick_inp_text"
    echo "kick_vref_mv = $kick_inn_text"
    echo "hold_ok = $&hold_ok"
    echo "pm1mv_ok = $&pm1mv_ok"
  end
  if $case = 2
    echo "trip_mv_edge50 = $&trip_mv"
    echo "hold_ok_edge50 = $&hold_ok"
    echo "pm1mv_ok_edge50 = $&pm1mv_ok"
    echo "kick_out_mv_edge50 = $kick_inp_text"
    echo "kick_vref_mv_edge50 = $kick_inn_text"
  end
end
.endc
.end
