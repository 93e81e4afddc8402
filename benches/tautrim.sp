shaping-time search of the replica through the logic from a supply ramp, then one charge of a copy at the code found
.param ramp=10u trst=20u
.csparam supply={vdd}
.csparam trst={trst}

* SUPPLY
Vsupply vsupply 0 PWL(0 0 {ramp} {vdd})
Rsupply vsupply vdd 0.5

* BENCH SOURCES
Vclk clk_source 0 PULSE(0 {vdd} 10u 10n 10n 9.99u 20u)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 {trst} 0 {trst+10n} {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 5f
Vlow low 0 0
Rtsel low tsel 1k
Rcomp low comp 1k

* BLOCKS
Xref vdd 0 ibp_csa ibn_csa ib_shp ib_dac ib_cmp ib_tau vtref
Xtau vdd 0 clk tau_en done tcode3 tcode2 tcode1 tcode0 tcmp ib_tau tautrim
Cw_tcode3 tcode3 0 15f
Cw_tcode2 tcode2 0 15f
Cw_tcode1 tcode1 0 15f
Cw_tcode0 tcode0 0 15f
* The other blocks' bias inputs, as loads on the reference
XL1 ibp_csa ibp_csa vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XL2 ibn_csa ibn_csa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib_shp ib_shp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4 ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5 ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=86 ps=86

* COPY AT THE CODE FOUND
* A second tautrim on the logic's code lines, on its own supply source and with a resistor for its bias, charged once at edge
* 12 with done held low, then left with done high so that its idle current can be read.
Vcopy vcopy 0 PWL(0 0 {ramp} {vdd})
Rcopy vcopy vdd_copy 0.5
Vtau_m tau_m_source 0 PWL(0 0 {trst+250u} 0 {trst+250u+10n} {vdd} {trst+270u} {vdd} {trst+270u+10n} 0)
Rtau_m tau_m_source tau_m 1k
Vdone_m done_m_source 0 PWL(0 0 {trst+275u} 0 {trst+275u+10n} {vdd})
Rdone_m done_m_source done_m 1k
Rib_m ib_m 0 450k
Xcopy vdd_copy 0 clk tau_m done_m tcode3 tcode2 tcode1 tcode0 tcmp_m ib_m tautrim

* SEARCH LOGIC
.include benches/search_logic.spice

* The StrongARM regenerates in under a nanosecond. Trapezoidal steps ring on it and flip held decisions, so Gear and tight tolerances are used.
.option method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1
save v(xtau.cap) v(xtau.thr) v(xcopy.cap) v(xcopy.thr) v(tcode3) v(tcode2) v(tcode1) v(tcode0) v(tau_en) v(tau_m) v(clk) v(tcmp) i(vcopy)
let t_stop = trst + 290u
tran 20n $&t_stop 0 100n uic

* CODE AFTER THE SEARCH
let t_code = trst + 248u
meas tran c3 find v(tcode3) at=$&t_code
meas tran c2 find v(tcode2) at=$&t_code
meas tran c1 find v(tcode1) at=$&t_code
meas tran c0 find v(tcode0) at=$&t_code
let half = supply/2
let tcode = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)

* REPLICA AT THAT CODE
* The copy charges from the start level and meets the threshold after ln 2 time constants; the target is the
* half period from the rise of tau_en to the falling clock edge that the comparator decides on.
let t_from = trst + 249u
meas tran t_on when v(tau_m)=half rise=1 from=$&t_from
meas tran t_fall when v(clk)=half fall=1 from=$&t_on
let v_gap = v(xcopy.cap) - v(xcopy.thr)
meas tran t_cross when v_gap=0 rise=1 from=$&t_on
let tau_error_signed_pct = ((t_cross - t_on)/(t_fall - t_on) - 1)*100
let tau_error_pct = abs(tau_error_signed_pct)
let tau_us = (t_cross - t_on)/ln(2)/1u
let t_idle0 = trst + 280u
meas tran i_idle avg i(vcopy) from=$&t_idle0 to=$&t_stop
let idle_na = abs(i_idle)*1e9

echo "tcode = $&tcode"
echo "tau_error_pct = $&tau_error_pct"
echo "tau_error_signed_pct = $&tau_error_signed_pct"
echo "tau_us = $&tau_us"
echo "idle_na = $&idle_na"
* Waveforms of both replicas, in this run's own folder
wrdata tau_waves.dat v(xtau.cap) v(xtau.thr) v(tau_en) v(tcmp) v(clk) v(xcopy.cap) v(xcopy.thr) v(tau_m)
.endc
.end
