* splitter loop gains over a DC differential input sweep
.param vcm=1.2 vd=0
.option method=gear reltol=1e-4

* bias at code 28
Vdd vdd 0 {vdd}
Xptat iref vdd 0 ptat
Vc5 c5 0 0
Vc4 c4 0 {vdd}
Vc3 c3 0 {vdd}
Vc2 c2 0 {vdd}
Vc1 c1 0 0
Vc0 c0 0 0
Xdac iref c5 c4 c3 c2 c1 c0 io vdd 0 dac
Xbias io vbn vbp vcas icomp vdd 0 bias
Vicomp icomp 0 1.5

* 50 Ohm source, first integrator's input load
Vsp sp 0 dc {vcm+vd/2}
Vsn sn 0 dc {vcm-vd/2}
Rsp sp inp 50
Rsn sn inn 50
Xsplitter inp inn lp ln vbn vbp vcas vdd 0 splitter
Clp lp 0 100f
Cln ln 0 100f

* Each loop is opened at its high-impedance node: a 1 F capacitor forces the node at AC and
* leaves its DC free, and a second 1 F capacitor on the return path's input removes the return.
* The loop gain is the ratio of the two drive currents less one.
Vdrivep drivep 0 dc 0 ac 1
Cdrivep drivep xsplitter.kp 1e-18
Ckillp xsplitter.groundp 0 1e-18
Vdriven driven 0 dc 0 ac 1
Cdriven driven xsplitter.kn 1e-18
Ckilln xsplitter.groundn 0 1e-18
Vdrivecm drivecm 0 dc 0 ac 1
Cdrivecm drivecm xsplitter.vcommon 1e-18
Ckillcm xsplitter.cmground 0 1e-18

.nodeset v(io)=2.05 v(iref)=1.28 v(vbn)=1.056 v(vbp)=2.05 v(vcas)=2.52 v(xbias.gdrv)=1.87 v(xbias.vbe)=0.745 v(xbias.vmid)=1.12
.nodeset v(xsplitter.vcommon)=1.89 v(xsplitter.kp)=2.14 v(xsplitter.kn)=2.14 v(xsplitter.ap)=0.69 v(xsplitter.an)=0.69
.nodeset v(xsplitter.groundp)=1.2 v(xsplitter.groundn)=1.2 v(xsplitter.product)=2.575 v(xsplitter.cascodebase)=1.776

.control
set pm = 180
set cmpm = 180
set fu = 0
set cmfu = 0
foreach value 0 0.024 0.048 0.072
  alterparam vd = $value
  reset
  foreach loop p n cm
    alter cdrive$loop = 1
    ac dec 10 1e4 1e10
    let current = i(vdrive$loop)
    set open = $curplot
    alter ckill$loop = 1
    ac dec 10 1e4 1e10
    let gain = {$open}.current/i(vdrive$loop) - 1
    alter cdrive$loop = 1e-18
    alter ckill$loop = 1e-18
    let magnitude = mag(gain)
    let phase = cph(gain)*180/pi
    let point = 1
    while magnitude[point] > 1
      let point = point + 1
      if point >= length(magnitude) - 1
        break
      end
    end
    let margin = 180 + phase[point]
    * a failed operating point leaves no loop gain, which must not pass as a wide margin
    if magnitude[0] < 10
      let margin = 0
    end
    let unity = real(frequency[point])/1e6
    echo loop $loop at $value V: margin $&margin deg, unity gain $&unity MHz
    if $loop eq cm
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
echo phase_margin_deg = $pm
echo unity_gain_mhz = $fu
echo cm_phase_margin_deg = $cmpm
echo cm_unity_gain_mhz = $cmfu
.endc
.end
