comparator trip point of one mismatch sample, from a slow input ramp

* Gear and tight tolerances: the latch decides in under a nanosecond, and looser steps gave a false 1 mV offset.
.option method=gear reltol=1e-4 trtol=1
.param clk_edge=5n
.param vref=0.6
.param span=5m
.param tperiod=20u
.param tenable=40u
.param tramp=60u
.param ncycles=100
.param tend={tramp+ncycles*tperiod}

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS
* A unit diode and four unit sinks of the reference's own geometry stand in for its comparator output.
Ibias vdd bias_gate 0.5u
XMbias_diode bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the reference core
XMbias_1 ib bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four sinks, 2 uA together
XMbias_2 ib bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMbias_1
XMbias_3 ib bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMbias_1
XMbias_4 ib bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMbias_1
Cw_ib ib 0 40f

* CLOCK AND ENABLE
* Rising clock edges at multiples of tperiod, evaluation on the falling edge half a period later.
Vclk clk_source 0 pulse(0 {vdd} {tperiod-clk_edge/2} {clk_edge} {clk_edge} {tperiod/2-clk_edge} {tperiod})
Rclk clk_source clk 1k
Ven en_source 0 pwl(0 0 {tenable} 0 {tenable+10n} {vdd})
Ren en_source cmp_en 1k

* INPUT NETWORK
* inp ramps from vref - span to vref + span over ncycles clock periods, 0.1 mV a decision.
Vramp ramp 0 pwl(0 {vref-span} {tramp} {vref-span} {tend} {vref+span})
XRls ramp inp 0 sky130_fd_pr__res_high_po_0p35 l=15.66 $ the shaper's R_ls
Cadc inp 0 2p
Cw_inp inp 0 40f
Vref vref_source 0 {vref}
Rref vref_source inn 5k

* DEVICE UNDER TEST
Xcmp vdd 0 inp inn clk cmp_en comp ib comparator

* The symmetric operating point leaves the SR latch metastable and drawing crowbar current until the
* first evaluation, so start it from a defined state.
.ic v(xcmp.hold_p)=0 v(xcmp.hold_n)={vdd}

* LOGIC INPUT
XMload_n comp_b comp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as the logic's input
XMload_p comp_b comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, balanced

.control
set num_threads=1
set noaskquit
save v(comp) v(inp) v(inn) v(vdd)
let tperiod = 20u
let tramp = 60u
let ncycles = 100
let tend = tramp + ncycles * tperiod
let sentinel = 1e9
tran 20n $&tend 0 20n
let vsupply = v(vdd)
let vhalf = 0.5 * vsupply[0]

* TRIP POINT
* The trip is the mean input of the first evaluation read high and the one before it. It counts only if
* the first evaluation on the ramp reads low and the decisions change once along the ramp.
let vd = v(inp) - v(inn)
let k = 3
let kend = ncycles + 2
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

* FIGURES
let trip_found = 0
if first_low eq 1
  if changes eq 1
    let trip_found = 1
  end
end
if trip_found eq 1
  let trip_mv = 1000 * trip
  echo "trip_mv = $&trip_mv"
end
echo "trip_found = $&trip_found"
echo "trip_changes = $&changes"
.endc
.end
