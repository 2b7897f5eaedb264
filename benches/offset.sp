* untrimmed differential output offset of the chain at code 28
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

* shorted input through the source resistors, and load
Vcm cm 0 1.2
Rsp cm inp 50
Rsn cm inn 50
Xchain inp inn outp outn vbn vbp vcas vdd 0 chain
XRload outp outn 0 rppd w=2u l=15.2u m=1 b=0
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
op
let offset_mv = (v(outp) - v(outn)) * 1000
print offset_mv
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
