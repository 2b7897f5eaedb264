* ptat start-up from a 1 us and a 1 ms supply ramp and from zero current
.param tramp=1u
.option method=gear reltol=1e-4

* ramped supply, loaded by a dac-like input diode
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vout iout load 0
XMload load load 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
X1 iout vdd 0 ptat

* supply already good, core parked at zero current
Vdd2 vdd2 0 {vdd}
Vout2 iout2 load2 0
XMload2 load2 load2 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
X2 iout2 vdd2 0 ptat
.ic v(x2.pg)={vdd} v(x2.ng)=0 v(x2.kick)={vdd}

* A core that never starts counts as the whole run, because its final current is the wrong
* state and a settling time taken against it would look short.
.control
let dead = 5u
tran 2n 7u

let ifinal2 = i(Vout2)[length(i(Vout2))-1]
let settle_zero_us = 7
if ifinal2 > dead
  let err2 = abs(i(Vout2)-ifinal2)-0.01*ifinal2
  meas tran tlast2 when err2=0 cross=last
  let settle_zero_us = tlast2*1e6
end
print settle_zero_us

let ifinal1 = i(Vout)[length(i(Vout))-1]
let settle_fast_us = 6
if ifinal1 > dead
  let err1 = abs(i(Vout)-ifinal1)-0.01*ifinal1
  meas tran tlast1 when err1=0 cross=last
  let settle_fast_us = (tlast1-1u)*1e6
  if settle_fast_us < 0
    let settle_fast_us = 0
  end
end
print settle_fast_us

alterparam tramp=1m
reset
tran 20n 1.007m 0.999m
let ifinal3 = i(Vout)[length(i(Vout))-1]
let settle_slow_us = 7
if ifinal3 > dead
  let settle_slow_us = 0
  let err3 = abs(i(Vout)-ifinal3)-0.01*ifinal3
  if vecmax(err3) > 0
    meas tran tlast3 when err3=0 cross=last
    let settle_slow_us = (tlast3-1m)*1e6
  end
end
print settle_slow_us

let settle_us = settle_slow_us
if tran1.settle_zero_us > settle_us
  let settle_us = tran1.settle_zero_us
end
if tran1.settle_fast_us > settle_us
  let settle_us = tran1.settle_fast_us
end
print settle_us
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
