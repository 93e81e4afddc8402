reference start-up from a supply ramp against a start from the operating point
.param ramp=10u
.param supply_start=0
.csparam ramp={ramp}
.csparam vdd={vdd}

* SUPPLIES
* The consumer diodes have their own source so that the reference's own current can be read.
* The second run sets supply_start to vdd, which turns both ramps into steady supplies.
Vcore core_src 0 pwl(0 {supply_start} {ramp} {vdd})
Rcore core_src vdd_core 1
Vloads loads_src 0 pwl(0 {supply_start} {ramp} {vdd})
Rloads loads_src vdd_loads 1

* REFERENCE
XDUT vdd_core 0 ibp_csa ibn_csa ib_shp ib_dac ib_cmp ib_tau vtref
Vm_csa_p csa_p ibp_csa 0
Vm_csa_n ibn_csa csa_n 0
Vm_shp ib_shp shp 0
Vm_dac ib_dac dac 0
Vm_cmp cmp ib_cmp 0
Vm_tau tau ib_tau 0

* CONSUMER DIODES
XL1 csa_p csa_p vdd_loads vdd_loads sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ CSA PMOS diode, 10 uA about 1.07 V below vdd
XL2 csa_n csa_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CSA NMOS diode, 5 uA at about 0.72 V
XL3 shp shp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shaper NMOS diode, as XL2
XL4 dac dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC NMOS diode, as XL2
XL5 cmp cmp vdd_loads vdd_loads sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ comparator PMOS diode, 2 uA about 1.06 V below vdd
XL6 tau tau vdd_loads vdd_loads sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ tautrim comparator PMOS diode, as XL5

.control
set num_threads=1
let t_meas = ramp + 50e-6
let t_begin = ramp + 40e-6
let t_stop = ramp + 60e-6
set t_meas_value = "$&t_meas"
set t_begin_value = "$&t_begin"
set t_stop_value = "$&t_stop"
set vdd_value = "$&vdd"
save i(vm_dac) i(vm_csa_p) i(vm_csa_n) i(vm_shp) i(vm_cmp) i(vcore)

* A failed measure leaves its sentinel in place, and the figures built on it are not printed.
let sentinel = 1e9
let i_ramp = sentinel

* RAMPED SUPPLY
tran 10n $t_stop_value 0 50n
meas tran i_ramp find i(vm_dac) at=$t_meas_value
set i_ramp_value = "$&i_ramp"

* STEADY SUPPLY, SAME SAMPLE
alterparam supply_start = $vdd_value
reset
tran 10n $t_stop_value 0 50n
let i_steady = sentinel
let i_csa_p = sentinel
let i_ramp_kept = $i_ramp_value
let i_csa_n = sentinel
let i_shp = sentinel
let i_cmp = sentinel
let i_core = sentinel
meas tran i_steady find i(vm_dac) at=$t_meas_value
meas tran i_csa_p avg i(vm_csa_p) from=$t_begin_value to=$t_meas_value
meas tran i_csa_n avg i(vm_csa_n) from=$t_begin_value to=$t_meas_value
meas tran i_shp avg i(vm_shp) from=$t_begin_value to=$t_meas_value
meas tran i_cmp avg i(vm_cmp) from=$t_begin_value to=$t_meas_value
meas tran i_core avg i(vcore) from=$t_begin_value to=$t_meas_value

* FIGURES
if i_steady < sentinel
  let iref_ua = i_steady * 1e6
  echo "iref_ua = $&iref_ua"
  if i_ramp_kept < sentinel
    let iref_ratio = i_ramp_kept / i_steady
    echo "iref_ratio = $&iref_ratio"
  end
end
if i_csa_p < sentinel
  let ibp_csa_ua = i_csa_p * 1e6
  echo "ibp_csa_ua = $&ibp_csa_ua"
end
if i_csa_n < sentinel
  let ibn_csa_ua = i_csa_n * 1e6
  echo "ibn_csa_ua = $&ibn_csa_ua"
end
if i_shp < sentinel
  let ib_shp_ua = i_shp * 1e6
  echo "ib_shp_ua = $&ib_shp_ua"
end
if i_cmp < sentinel
  let ib_cmp_ua = i_cmp * 1e6
  echo "ib_cmp_ua = $&ib_cmp_ua"
end
* Only the sourced outputs are drawn through the reference's own supply pin.
if i_core < sentinel
  if i_csa_n < sentinel
    if i_shp < sentinel
      let idd_ua = (-i_core - i_csa_n - i_shp - i_steady) * 1e6
      echo "idd_ua = $&idd_ua"
    end
  end
end
.endc
.end
