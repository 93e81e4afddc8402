trimdac code sweep, output resistance, half cell and settling

.param ibscale=1

* The trapezoidal rule rings in the current of the source that holds out1, so use Gear.
.option method=gear
.param tcode=3u
.param tstart=20u

* SUPPLY AND BIAS STAND-IN
Vdd vdd 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}
Iib1 vdd ib1 {5u*ibscale}
Iib2 vdd ib2 {5u*ibscale}

* CODE STIMULUS
* Code 63 is held until tstart, then the code counts down by one every tcode.
Vs5 s5 0 pulse({vdd} 0 {tstart+32*tcode} 10n 10n {32*tcode-10n} {64*tcode})
Vs4 s4 0 pulse({vdd} 0 {tstart+16*tcode} 10n 10n {16*tcode-10n} {32*tcode})
Vs3 s3 0 pulse({vdd} 0 {tstart+8*tcode} 10n 10n {8*tcode-10n} {16*tcode})
Vs2 s2 0 pulse({vdd} 0 {tstart+4*tcode} 10n 10n {4*tcode-10n} {8*tcode})
Vs1 s1 0 pulse({vdd} 0 {tstart+2*tcode} 10n 10n {2*tcode-10n} {4*tcode})
Vs0 s0 0 pulse({vdd} 0 {tstart+tcode} 10n 10n {tcode-10n} {2*tcode})
Vshalf shalf 0 pwl(0 0 4u 0 4.01u {vdd} 8u {vdd} 8.01u 0)
R5 s5 trim5 1k
R4 s4 trim4 1k
R3 s3 trim3 1k
R2 s2 trim2 1k
R1 s1 trim1 1k
R0 s0 trim0 1k
Rhalf shalf half_en 1k

* DAC WITH OUT HELD
* out sits at 0.6 V, then 0.5 V and 1.0 V at full code for the output resistance.
Xdac1 vdd_dac 0 out1 ib1 trim5 trim4 trim3 trim2 trim1 trim0 half_en trimdac
Vout1 out1 0 pwl(0 0.6 8.2u 0.6 8.4u 0.5 12u 0.5 14u 1.0 18u 1.0 18.5u 0.6)

* DAC WITH CHANNEL LOAD
Xdac2 vdd 0 out2 ib2 trim5 trim4 trim3 trim2 trim1 trim0 0 trimdac
Vlevel level 0 0.7
XRls level out2 0 sky130_fd_pr__res_high_po_0p35 l=15.66
Cadc out2 0 2p

.control
set num_threads=1
set noaskquit
let tcode = 3u
let tstart = 20u
let tstep = 20n

foreach ibfactor 1 1.12 0.91
  alterparam ibscale = $ibfactor
  reset
  tran 20n 212u 0 20n
  linearize
  let iout = -i(vout1)
  let vout = v(out2)

  * CODE SWEEP
  let code = vector(64)
  let icode = vector(64)
  let vcode = vector(64)
  let j = 0
  while j < 64
    let n = floor((tstart + (j + 1) * tcode - 50n) / tstep + 0.5)
    let c = 63 - j
    let icode[$&c] = iout[$&n]
    let vcode[$&c] = vout[$&n]
    let j = j + 1
  end
  let lsb = (icode[63] - icode[0]) / 63
  let dnl = vector(63)
  let inl = vector(64)
  let k = 0
  while k < 64
    let inl[$&k] = (icode[$&k] - icode[0] - k * lsb) / lsb
    if k > 0
      let km = k - 1
      let dnl[$&km] = (icode[$&k] - icode[$&km]) / lsb - 1
    end
    let k = k + 1
  end
  let lsb_na = lsb * 1e9
  let dnl_max_lsb = vecmax(abs(dnl))
  let inl_max_lsb = vecmax(abs(inl))
  let monotonic = 1
  if vecmin(dnl) <= -1
    let monotonic = 0
  end

  if $ibfactor = 1
    * HALF CELL AND OUTPUT RESISTANCE AT FULL CODE
    let n_full = floor(3.9u / tstep)
    let n_half = floor(7.9u / tstep)
    let n_low = floor(11.9u / tstep)
    let n_high = floor(17.9u / tstep)
    let i63 = iout[$&n_full]
    let i63h = iout[$&n_half]
    let half_lsb_ratio = (i63h - i63) / lsb
    let ilow = iout[$&n_low]
    let ihigh = iout[$&n_high]
    let rout_mohm = 0.5 / (ihigh - ilow) / 1e6
    let iout_change_pct = 100 * (ihigh - ilow) / ilow
    let ifull_ua = ilow * 1e6

    * SETTLING AT THE CHANNEL LOAD
    let lsb_v = (vcode[0] - vcode[63]) / 63
    let lsb_mv_18k = 1000 * lsb_v
    let settle_err_lsb = 0
    let j = 1
    while j < 64
      let n2u = floor((tstart + j * tcode + 2u) / tstep + 0.5)
      let nend = floor((tstart + (j + 1) * tcode - 50n) / tstep + 0.5)
      let err = abs(vout[$&n2u] - vout[$&nend]) / lsb_v
      if err > settle_err_lsb
        let settle_err_lsb = err
      end
      let j = j + 1
    end

    * GLITCH AT THE MAJOR TRANSITION
    let n0 = floor((tstart + 32 * tcode) / tstep)
    let n1 = n0 + floor(2u / tstep)
    let nb = n0 - 5
    let na = floor((tstart + 33 * tcode - 50n) / tstep)
    let vbefore = vout[$&nb]
    let vafter = vout[$&na]
    let window = vout[$&n0,$&n1]
    let over = vecmax(window) - max(vbefore, vafter)
    let under = min(vbefore, vafter) - vecmin(window)
    let glitch_mv = 1000 * max(over, under)

    * SUPPLY CURRENT
    let n_zero = floor((tstart + 64 * tcode - 50n) / tstep)
    let idd = -i(vdd_dac)
    let idd_full_ua = 1e6 * idd[$&n_full]
    let idd_zero_ua = 1e6 * idd[$&n_zero]
    let vib = v(ib1)
    let vib_v = vib[$&n_full]
    let vcasc = v(xdac1.casc)
    let vcasc_v = vcasc[$&n_full]

    echo "lsb_na = $&lsb_na"
    echo "dnl_max_lsb = $&dnl_max_lsb"
    echo "inl_max_lsb = $&inl_max_lsb"
    echo "monotonic = $&monotonic"
    echo "half_lsb_ratio = $&half_lsb_ratio"
    echo "rout_mohm = $&rout_mohm"
    echo "iout_change_pct = $&iout_change_pct"
    echo "ifull_ua = $&ifull_ua"
    echo "lsb_mv_18k = $&lsb_mv_18k"
    echo "settle_err_lsb = $&settle_err_lsb"
    echo "glitch_mv = $&glitch_mv"
    echo "idd_full_ua = $&idd_full_ua"
    echo "idd_zero_ua = $&idd_zero_ua"
    echo "vib_v = $&vib_v"
    echo "vcasc_v = $&vcasc_v"
  end
  if $ibfactor = 1.12
    echo "lsb_na_ib_hi = $&lsb_na"
    echo "dnl_max_lsb_ib_hi = $&dnl_max_lsb"
    echo "inl_max_lsb_ib_hi = $&inl_max_lsb"
  end
  if $ibfactor = 0.91
    echo "lsb_na_ib_lo = $&lsb_na"
    echo "dnl_max_lsb_ib_lo = $&dnl_max_lsb"
    echo "inl_max_lsb_ib_lo = $&inl_max_lsb"
  end
end
.endc
.end
