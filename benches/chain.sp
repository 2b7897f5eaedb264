* chain at a fixed code: section fit, output pole and cutoff with and without the load
.include $ROOT/spice/first_order.spice
.include $ROOT/spice/biquad_a.spice
.include $ROOT/spice/biquad_b.spice
.include $ROOT/spice/chain.spice
.option method=gear reltol=1e-4

* bias at code 28
Vdd vdd 0 {vdd}
Vlow low 0 0
Xptat iref vdd 0 ptat
Xdac iref low vdd vdd vdd low low io vdd 0 dac
Xbias io vbn vbp vcas icomp vdd 0 bias
* icomp loaded by the replica's input as in the IP, the replica disabled
Xreplica vbn vbp vcas icomp low osc vdd 0 replica

* source, 50 ohm a side, and load
Vip sp 0 dc 1.2 ac 0.5
Vin sn 0 dc 1.2 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Xchain inp inn outp outn vbn vbp vcas vdd 0 chain
XRload outp outn 0 rppd w=2u l=15.2u m=1 b=0
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
ac dec 100 1e6 1e9
let response = v(outp) - v(outn)
let gain = db(response)
meas ac gain_db find gain at=1e6
let relative = gain - gain_db
meas ac fc when relative=-3
let fc_mhz = fc / 1e6

* sections between the log-domain nodes
let first = (v(xchain.l1p) - v(xchain.l1n)) / (v(xchain.l0p) - v(xchain.l0n))
let biquad_a = (v(xchain.l2p) - v(xchain.l2n)) / (v(xchain.l1p) - v(xchain.l1n))
let biquad_b = (v(xchain.l3p) - v(xchain.l3n)) / (v(xchain.l2p) - v(xchain.l2n))
let output = response / (v(xchain.l3p) - v(xchain.l3n))
let phase_first = cph(first) * 180 / pi
let phase_a = cph(biquad_a) * 180 / pi
let phase_b = cph(biquad_b) * 180 / pi
meas ac f1 when phase_first=-45
meas ac fa when phase_a=-90
meas ac fb when phase_b=-90
let output_db = db(output)
meas ac output_low find output_db at=1e6
let output_relative = output_db - output_low
meas ac pole when output_relative=-3
let magnitude_a = mag(biquad_a)
let magnitude_b = mag(biquad_b)
meas ac low_a find magnitude_a at=1e6
meas ac low_b find magnitude_b at=1e6
meas ac peak_a find magnitude_a at=fa
meas ac peak_b find magnitude_b at=fb
let f1_mhz = f1 / 1e6
let fa_mhz = fa / 1e6
let fb_mhz = fb / 1e6
let pole_mhz = pole / 1e6
let qa = peak_a / low_a
let qb = peak_b / low_b
let ratio_a = fa / f1
let ratio_b = fb / f1
print gain_db fc_mhz f1_mhz fa_mhz qa fb_mhz qb ratio_a ratio_b pole_mhz

* the same without the 1 pF load
alter Cloadp 1f
alter Cloadn 1f
ac dec 100 1e6 1e9
let response_light = v(outp) - v(outn)
let gain_light = db(response_light)
meas ac low_light find gain_light at=1e6
let relative_light = gain_light - low_light
meas ac fc_light when relative_light=-3
let fc_unloaded_mhz = fc_light / 1e6
let load_shift_pct = 100 * (ac1.fc_mhz / fc_unloaded_mhz - 1)
print fc_unloaded_mhz load_shift_pct
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
