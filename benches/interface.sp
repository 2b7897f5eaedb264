* level shifters of the interface at the corner supplies and at vdd 3.6 V with vddd 1.08 V
.param vdd_run={vdd} vddd_run={vddd}
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd_run}
Vddd vddd 0 {vddd_run}

* code0 and osc_en from the logic side, 200 ps edges
Vcode code_src 0 pulse(0 {vddd_run} 5n 0.2n 0.2n 19.8n 40n)
Rcode code_src code0_lv 100
Ven en_src 0 pulse({vddd_run} 0 5n 0.2n 0.2n 19.8n 40n)
Ren en_src osc_en_lv 100

* osc from the replica, 50 MHz with 9.8 ns high
Vosc osc_src 0 pulse(0 {vdd_run} 5n 0.2n 0.2n 9.8n 20n)
Rosc osc_src osc 1k

Xdut 0 0 0 0 0 code0_lv osc_en_lv osc_lv code5 code4 code3 code2 code1 code0 osc_en osc vdd vddd 0 interface

* next stages: a dac code inverter and switch gate, the replica enable, a logic input
XMlip code0b code0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMlin code0b code0 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMlsw vdd code0 sw 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1
Rsw sw 0 100k
XMeip enb osc_en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMein enb osc_en 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMoip oscb osc_lv vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMoin oscb osc_lv 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
let up_delay_ns = 0
let down_delay_ns = 0
let osc_duty_error_ns = 0
let swing_error_pct = 0

foreach run 1 2
  if $run = 2
    alterparam vdd_run=3.6
    alterparam vddd_run=1.08
    reset
  end
  save v(code0_lv) v(osc_en_lv) v(osc) v(code0) v(osc_en) v(osc_lv) v(vdd) v(vddd)
  tran 10p 85n

  let hi = v(vdd)[0]
  let lo = v(vddd)[0]
  meas tran code_rise trig v(code0_lv) val={lo/2} rise=2 targ v(code0) val={hi/2} rise=2
  meas tran code_fall trig v(code0_lv) val={lo/2} fall=2 targ v(code0) val={hi/2} fall=2
  meas tran en_rise trig v(osc_en_lv) val={lo/2} rise=2 targ v(osc_en) val={hi/2} rise=2
  meas tran en_fall trig v(osc_en_lv) val={lo/2} fall=2 targ v(osc_en) val={hi/2} fall=2
  meas tran osc_rise trig v(osc) val={hi/2} rise=3 targ v(osc_lv) val={lo/2} rise=3
  meas tran osc_fall trig v(osc) val={hi/2} fall=3 targ v(osc_lv) val={lo/2} fall=3
  meas tran high_in when v(osc)={hi/2} rise=3
  meas tran high_in_end when v(osc)={hi/2} fall=3
  meas tran high_out when v(osc_lv)={lo/2} rise=3
  meas tran high_out_end when v(osc_lv)={lo/2} fall=3
  meas tran code_high find v(code0) at=24n
  meas tran code_low find v(code0) at=44n
  meas tran osc_lv_high find v(osc_lv) at=33n
  meas tran osc_lv_low find v(osc_lv) at=43n

  let up = code_rise
  if code_fall > up
    let up = code_fall
  end
  if en_rise > up
    let up = en_rise
  end
  if en_fall > up
    let up = en_fall
  end
  let down = osc_rise
  if osc_fall > down
    let down = osc_fall
  end
  let duty = abs((high_out_end - high_out) - (high_in_end - high_in))
  let swing = 100 * (hi - code_high) / hi
  if 100 * code_low / hi > swing
    let swing = 100 * code_low / hi
  end
  if 100 * (lo - osc_lv_high) / lo > swing
    let swing = 100 * (lo - osc_lv_high) / lo
  end
  if 100 * osc_lv_low / lo > swing
    let swing = 100 * osc_lv_low / lo
  end

  if up * 1e9 > up_delay_ns
    let up_delay_ns = up * 1e9
  end
  if down * 1e9 > down_delay_ns
    let down_delay_ns = down * 1e9
  end
  if duty * 1e9 > osc_duty_error_ns
    let osc_duty_error_ns = duty * 1e9
  end
  if swing > swing_error_pct
    let swing_error_pct = swing
  end
  echo "run $run: up $&code_rise $&code_fall $&en_rise $&en_fall, down $&osc_rise $&osc_fall, osc high in $&high_in $&high_in_end out $&high_out $&high_out_end"
end

print up_delay_ns down_delay_ns osc_duty_error_ns swing_error_pct
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
