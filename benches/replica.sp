* replica oscillator at forced DAC codes 28, 14 and 44
.param b5=0 b4=1 b3=1 b2=1 b1=0 b0=0

.option method=gear reltol=5e-4

Vdd vdd 0 pwl(0 0 0.5u {vdd})
Vddd vddd 0 {vddd}
Vc5 c5 0 {b5*vdd}
Vc4 c4 0 {b4*vdd}
Vc3 c3 0 {b3*vdd}
Vc2 c2 0 {b2*vdd}
Vc1 c1 0 {b1*vdd}
Vc0 c0 0 {b0*vdd}

* Every source starts at zero, so the transient starts with uic: an operating
* point at zero supply fails at -40 C with npn13G2 at zero current.
* en rises once the bias has settled, as cal_ctrl raises it after reset
Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})

Xptat iref vdd 0 ptat
Xdac iref c5 c4 c3 c2 c1 c0 io vdd 0 dac
Xbias io vbn vbp vcas icomp vdd 0 bias
Vreplica vdd vdd_replica 0
Xreplica vbn vbp vcas icomp en osc vdd_replica 0 replica

* osc loaded by the interface's level shifter, as in the IP
Vinterface vdd vdd_interface 0
Xinterface 0 0 0 0 0 0 0 osc_lv ncode5 ncode4 ncode3 ncode2 ncode1 ncode0 nen osc vdd_interface vddd 0 interface

* copy of the charge source, held near the mean ramp voltage, reads 2 I_o
Vio copy 0 0.15
XMio1 copy vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XMio2 copy vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1

Bthermal thermal 0 v=8.617333e-5*(temper+273.15)

.control
let start = 1.3u
let window = 1.6u
* twice biquad B's undamped cap_cmim
let cdesign = 1.218e-12
* two stacked ln 256 cells
let nominal = 2 * ln(256)
let pass = 0
while pass < 3
  if pass = 1
    alterparam b5=0
    alterparam b4=0
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=0
    reset
  end
  if pass = 2
    alterparam b5=1
    alterparam b4=0
    alterparam b3=1
    alterparam b2=1
    alterparam b1=0
    alterparam b0=0
    reset
  end
  save v(osc) v(xreplica.vth) v(xreplica.rampa) v(thermal) i(vio) i(vreplica) i(vinterface) i(vddd)
  tran 0.1n 2.95u 0 0.2n uic
  meas tran thermal avg v(thermal) from=start to=start+window
  let half = 0.5 * vecmax(v(osc))

  * edges in the window
  let high = v(osc) gt half
  let inside = (time ge start) * (time lt start + window)
  let count = length(high)
  let now = high[1,count-1]
  let before = high[0,count-2]
  let open = inside[1,count-1]
  let changes = abs(now - before) * open
  let edges = mean(changes) * length(changes)

  meas tran rise_first when v(osc)=half rise=1 td=start
  meas tran fall_first when v(osc)=half fall=1 td=rise_first
  meas tran rise_last when v(osc)=half rise=41 td=start
  meas tran fall_last when v(osc)=half fall=41 td=rise_first
  let period = (rise_last - rise_first) / 40
  let high_time = ((fall_first - rise_first) + (fall_last - rise_last)) / 2

  * The charge phase is the threshold over the slope of the ramp's linear
  * part. The ramp starts slowly after its switch opens, and that start is
  * counted in the loop delay.
  meas tran threshold avg v(xreplica.vth) from=start to=start+window
  meas tran ramp_low when v(xreplica.rampa)=0.2*threshold rise=3 td=start
  meas tran ramp_high when v(xreplica.rampa)=0.8*threshold rise=1 td=ramp_low
  let charge = (ramp_high - ramp_low) / 0.6
  meas tran copy_current avg i(vio) from=start to=start+window
  let io = abs(copy_current) / 2
  meas tran replica_supply avg i(vreplica) from=start to=start+window
  meas tran interface_supply avg i(vinterface) from=start to=start+window
  meas tran interface_core avg i(vddd) from=start to=start+window

  let result_vt = threshold / thermal
  let result_delay = (period / 2 - charge) * 1e9
  let result_period = period * 1e9
  let result_ratio = nominal * thermal * cdesign / (period * io)
  let result_high = high_time * 1e9
  let result_low = (period - high_time) * 1e9
  let result_edges = edges
  let result_io = io * 1e6
  let result_idd = replica_supply * 1e6
  let result_iif = (interface_supply - interface_core) * 1e6
  if pass = 0
    let threshold_vt = result_vt
    let loop_delay_ns = result_delay
    let period_ns = result_period
    let freq_ratio = result_ratio
    let osc_high_ns = result_high
    let osc_low_ns = result_low
    let window_edges = result_edges
    let io_ua = result_io
    let idd_ua = result_idd
    let idd_interface_ua = result_iif
    print threshold_vt loop_delay_ns period_ns freq_ratio osc_high_ns osc_low_ns window_edges io_ua idd_ua idd_interface_ua
  end
  if pass = 1
    let loop_delay_ns_c14 = result_delay
    let freq_ratio_c14 = result_ratio
    let window_edges_c14 = result_edges
    let io_ua_c14 = result_io
    print loop_delay_ns_c14 freq_ratio_c14 window_edges_c14 io_ua_c14
  end
  if pass = 2
    let loop_delay_ns_c44 = result_delay
    let freq_ratio_c44 = result_ratio
    let window_edges_c44 = result_edges
    let io_ua_c44 = result_io
    print loop_delay_ns_c44 freq_ratio_c44 window_edges_c44 io_ua_c44
  end
  let pass = pass + 1
end
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
