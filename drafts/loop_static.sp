* static translinear splitter draft: loop gains over a DC differential input sweep, code 28
* It runs with drafts/splitter_static.spice in place of the library splitter.
.include $ROOT/spice/first_order.spice
.param vcm=1.2 vd=0
.option method=gear reltol=1e-4

* bias at code 28
Vdd vdd 0 {vdd}
Vlow low 0 0
Xptat iref vdd 0 ptat
Xdac iref low vdd vdd vdd low low io vdd 0 dac
Xbias io vbn vbp vcas icomp vdd 0 bias
Vicomp icomp comp 0
XMcomp comp comp 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1

* 50 Ohm source, first-order section as the load
Vcm cm 0 {vcm}
Vsp sp 0 dc {vcm+vd/2}
Vsn sn 0 dc {vcm-vd/2}
Rsp sp inp 50
Rsn sn inn 50
Xsplitter inp inn lp ln vbn vbp vcas vdd 0 splitter
Xfirst lp ln outp outn vbn vbp vcas vdd 0 first_order

* Loops 1 and 2 hold the virtual grounds (k nodes), loop 3 the input level (vcommon). The translinear
* split has no loop of its own: it sits inside each virtual-ground loop and its gain is in loops 1 and 2.
* Current-ratio method: the node is held at 1 V AC through 1 F, which leaves its DC free, then held
* again with the loop's return shorted at its input by a second 1 F. The returned current is the
* difference of the two drive currents and the node's own admittance is the second one.
* Loops 1 and 2 run with vcommon held at AC, so that the common-mode loop does not close around them.
Vdrive1 drive1 0 dc 0 ac 1
Cdrive1 drive1 xsplitter.kp 1e-18
Ckill1 xsplitter.groundp 0 1e-18
Vdrive2 drive2 0 dc 0 ac 1
Cdrive2 drive2 xsplitter.kn 1e-18
Ckill2 xsplitter.groundn 0 1e-18
Vdrive3 drive3 0 dc 0 ac 1
Cdrive3 drive3 xsplitter.vcommon 1e-18
Ckill3 xsplitter.cmground 0 1e-18
Choldcommon xsplitter.vcommon 0 1e-18

* The sweep ends at the DC input that gives the peak current of a 140 mVpp differential output:
* 70 mV peak over the chain's passband gain of -2.6 dB (tt, scratch expander) is 95 mV at the source.
.control
save v(cm) v(vbn) v(xsplitter.groundp) v(xsplitter.groundn) v(xsplitter.ap) v(xsplitter.an)
save i(vdrive1) i(vdrive2) i(vdrive3)
set pm = 1000
set cmpm = 1000
set fu = 0
set cmfu = 0
set broken = 0
foreach input 0 0.016 0.032 0.048 0.064 0.08 0.095
  alterparam vd = $input
  reset

  * the operating point must hold each virtual ground at the input level and both sinks of the split on
  op
  let ground_error_p = abs(v(xsplitter.groundp) - v(cm))
  let ground_error_n = abs(v(xsplitter.groundn) - v(cm))
  let sink_level = min(v(xsplitter.ap), v(xsplitter.an))
  let bias_level = v(vbn)

  * each test passes only on a true comparison, so a NaN from a failed op counts as a failure
  if ground_error_p < 0.03
  else
    echo loop: virtual ground p $&ground_error_p V off the input level at $input V
    set broken = 1
  end
  if ground_error_n < 0.03
  else
    echo loop: virtual ground n $&ground_error_n V off the input level at $input V
    set broken = 1
  end
  if sink_level > 0.4
  else
    echo loop: a sink of the split is off at $input V
    set broken = 1
  end
  if bias_level > 0.5
  else
    echo loop: bias is off at $input V
    set broken = 1
  end

  * a lost operating point ends the sweep, since every later point would take the slow transient path
  if $broken = 1
    break
  end

  foreach loop 1 2 3
    if $loop < 3
      alter choldcommon = 1
    end
    alter cdrive$loop = 1
    ac dec 20 100 1e10
    let current = i(vdrive$loop)
    set closed = $curplot
    alter ckill$loop = 1
    ac dec 20 100 1e10
    let local = -i(vdrive$loop)
    let returned = i(vdrive$loop) - {$closed}.current
    alter cdrive$loop = 1e-18
    alter ckill$loop = 1e-18
    alter choldcommon = 1e-18

    * The returned current must oppose the drive at DC. Its phase is followed from there, while the
    * node's own admittance, nearly a capacitance, keeps its principal phase: the node's conductance
    * is tiny and of either sign, and would flip the reference of a phase taken from the ratio.
    let magnitude = mag(returned) / mag(local)
    let phase_returned = cph(returned) * 180 / pi
    let phase_returned = phase_returned - 360 * floor(phase_returned[0] / 360 + 0.5)
    let phase = phase_returned - ph(local) * 180 / pi
    let dc_gain = magnitude[0]
    if abs(phase_returned[0]) > 90
      echo loop: $loop loop is not negative feedback at $input V
      set broken = 1
    end

    * every unity-gain crossing, interpolated in log frequency
    let margin = 1000
    let unity = 0
    let crossings = 0
    let count = length(magnitude)
    let point = 1
    while point < count
      let previous = point - 1
      let before = magnitude[previous]
      let after = magnitude[point]
      if (before - 1) * (after - 1) <= 0
        if before <> after
          let fraction = ln(before) / (ln(before) - ln(after))
          let crossing_phase = phase[previous] + fraction * (phase[point] - phase[previous])
          let low = ln(real(frequency[previous]))
          let high = ln(real(frequency[point]))
          let crossings = crossings + 1
          if 180 + crossing_phase < margin
            let margin = 180 + crossing_phase
            let unity = exp(low + fraction * (high - low)) / 1e6
          end
        end
      end
      let point = point + 1
    end
    if crossings < 1
      echo loop: $loop loop has no unity-gain crossing at $input V
      set broken = 1
      let margin = 0
    end
    echo loop $loop at $input V: margin $&margin deg at $&unity MHz, dc gain $&dc_gain

    if $loop = 3
      if margin < $cmpm
        set cmpm = "$&margin"
        set cmfu = "$&unity"
      end
    else
      if margin < $pm
        set pm = "$&margin"
        set fu = "$&unity"
      end
    end
  end
end

if $broken = 0
  echo phase_margin_deg = $pm
  echo unity_gain_mhz = $fu
  echo cm_phase_margin_deg = $cmpm
  echo cm_unity_gain_mhz = $cmfu
else
  echo loop: no margins printed, see the lines above
end
.endc
.end
