* replica oscillator, HBT current-mode draft
.subckt replica vbn vbp vcas icomp en osc vdd vss
* enable
XMeip enb en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMein enb en vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
* bias lines
XMdiode icomp icomp vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
XCdiode icomp vdd cap_cmim w=10u l=10u m=1
XMnref nref icomp vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
XMnen nb enb nref vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMnb nb nb vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMnoff nb enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* The tails come up over tens of ns after en rises. Switched on at once, the
* npns saturated at -40 C while the rails were still low and the run stopped.
XCnb nb vss cap_cmim w=20u l=20u m=1
XMpref pb nb vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMpb pb pb vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMpoff pb en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
* I_o copy for the preamplifier and latch tails, so that their swings and the
* trip offset scale with V_T like the threshold and the ramp slope
XMoen nbo en vbn vss sg13_hv_nmos w=0.5u l=4u ng=1 m=1
XMooff nbo enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XCnbo nbo vss cap_cmim w=20u l=20u m=1
* rails
XMr1ref r1g pb vdd vdd sg13_hv_pmos w=4u l=1u ng=2 m=1
XMr1d r1g r1g r1s vss sg13_hv_nmos w=4u l=1u ng=2 m=1
XRr1 r1s vss vss rhigh w=0.5u l=25.3u m=1 b=0
XMr1f vdd r1g rail1 vss sg13_hv_nmos w=16u l=1u ng=8 m=1
XCr1 rail1 vss cap_cmim w=20u l=20u m=1
XRr2 rail1 rail2 vss rppd w=0.5u l=11.4u m=1 b=0
* threshold
* 17 feed units less the unit sunk at vth leave 16 in the small diodes
XMtfeed n3 pb vdd vdd sg13_hv_pmos w=8.5u l=2u ng=17 m=1
XMtref nth pb vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMtd nth nth vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
XMts vth nth vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
* two stacked ln 256 cells, 16:1 area at 16:1 current
XQs1a n1 n1 vss vss npn13G2 Nx=1
XQs1b n1 n1 vss vss npn13G2 Nx=1
XQs1c n1 n1 vss vss npn13G2 Nx=1
XQs1d n1 n1 vss vss npn13G2 Nx=1
XQs2a n3 n3 n1 vss npn13G2 Nx=1
XQs2b n3 n3 n1 vss npn13G2 Nx=1
XQs2c n3 n3 n1 vss npn13G2 Nx=1
XQs2d n3 n3 n1 vss npn13G2 Nx=1
XQb1a n3 n3 n4 vss npn13G2 Nx=16
XQb1b n3 n3 n4 vss npn13G2 Nx=16
XQb1c n3 n3 n4 vss npn13G2 Nx=16
XQb1d n3 n3 n4 vss npn13G2 Nx=16
XQb2a n4 n4 vth vss npn13G2 Nx=16
XQb2b n4 n4 vth vss npn13G2 Nx=16
XQb2c n4 n4 vth vss npn13G2 Nx=16
XQb2d n4 n4 vth vss npn13G2 Nx=16
XCth vth vss cap_cmim w=10u l=10u m=1
* level shifts
* The PMOS on the ramp beside the threshold follower keeps the preamplifier input
* within about 0.2 V while the ramp is held (tt), so no preamplifier npn is driven
* off. At 0.2/1 um it sat in strong inversion and left 0.28 V. The ramp follower
* carries the same pair, so the trip stays at ramp = vth.
XMsta fta pb vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMfta vss vth fta fta sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMfka vss rampa fta fta sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMsfa fa pb vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMfa vss rampa fa fa sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMfa2 vss rampa fa fa sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMstb ftb pb vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMftb vss vth ftb ftb sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMfkb vss rampb ftb ftb sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMsfb fb pb vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMfb vss rampb fb fb sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMfb2 vss rampb fb fb sg13_hv_pmos w=1u l=0.5u ng=1 m=1
* comparator a
XQpa1 ca1 fa ea vss npn13G2 Nx=1
XQpa2 ca2 fta ea vss npn13G2 Nx=1
XMta ea nbo vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRca1 raila ca1 vss rppd w=0.5u l=17.7u m=1 b=0
XRca2 raila ca2 vss rppd w=0.5u l=17.7u m=1 b=0
* The preamplifier rail puts its output at the latch's high level just before
* balance, which takes up part of the latch and driver delay.
XRra rail1 raila vss rppd w=0.5u l=3.2u m=1 b=0
* comparator b
XQpb1 cb1 fb eb vss npn13G2 Nx=1
XQpb2 cb2 ftb eb vss npn13G2 Nx=1
XMtb eb nbo vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRcb1 railb cb1 vss rppd w=0.5u l=17.7u m=1 b=0
XRcb2 railb cb2 vss rppd w=0.5u l=17.7u m=1 b=0
XRrb rail1 railb vss rppd w=0.5u l=3.2u m=1 b=0
* latch with set inputs on its own tail
* Set inputs share the latch tail, so x and xb carry one bounded current. Their
* emitter resistors keep a set input from starving both latch npns, which stopped
* the transient at -40 C.
XQsa x ca2 sae vss npn13G2 Nx=1
XRsa sae le vss rppd w=0.5u l=5.8u m=1 b=0
XQsb xb cb2 sbe vss npn13G2 Nx=1
XRsb sbe le vss rppd w=0.5u l=5.8u m=1 b=0
XQl1 x xb le vss npn13G2 Nx=1
XQl2 xb x le vss npn13G2 Nx=1
XMle le nbo vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRx rail2 x vss rppd w=0.5u l=11.4u m=1 b=0
XRxb rail2 xb vss rppd w=0.5u l=11.4u m=1 b=0
* defined latch state at start-up
XMpre x nb vss vss sg13_hv_nmos w=0.5u l=4u ng=1 m=1
* switch drive
XMdt dtail pb vdd vdd sg13_hv_pmos w=16u l=1u ng=8 m=1
XMdnx px x de vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMdnxb pxb xb de vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMde de nb vss vss sg13_hv_nmos w=8u l=1u ng=4 m=1
XRpx rail1 px vss rppd w=0.5u l=28u m=1 b=0
XRpxb rail1 pxb vss rppd w=0.5u l=28u m=1 b=0
XMdx ga pxb dtail dtail sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMdxb gb px dtail dtail sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XRga ga vss vss rppd w=0.5u l=30u m=1 b=0
XRgb gb vss vss rppd w=0.5u l=30u m=1 b=0
* regeneration at the switch gates
XMxa ga gb vss vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMxb gb ga vss vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1
* charge current and its steering
* The PMOS pair steers 2 I_o into the charging ramp, so a closed switch carries
* no DC current and each ramp starts from vss.
XMc1 cs vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XMc2 cs vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XMcen ctail enb cs vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMsra rampa ga ctail vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMsrb rampb gb ctail vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
* reset switches and enable holds
XMswa rampa ga vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMswb rampb gb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* hv holds keep both ramps at vss while en is low and for about 0.3 us after it
* rises, until the latch and the switch drive are up
XRhd en end vss rhigh w=0.5u l=200u m=1 b=0
XChd end vss cap_cmim w=20u l=20u m=1
XMhip hold end vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMhin hold end vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMha rampa hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMhb rampb hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* ramp capacitors
* twice biquad B's undamped cap_cmim
XCa1 rampa vss cap_cmim w=10u l=10u m=1
XCa2 rampa vss cap_cmim w=10u l=10u m=1
XCa3 rampa vss cap_cmim w=10u l=10u m=1
XCa4 rampa vss cap_cmim w=10u l=10u m=1
XCa5 rampa vss cap_cmim w=10u l=10u m=1
XCa6 rampa vss cap_cmim w=10u l=10u m=1
XCat1 rampa vss cap_cmim w=10u l=10.17u m=1
XCat2 rampa vss cap_cmim w=10u l=10.17u m=1
XCb1 rampb vss cap_cmim w=10u l=10u m=1
XCb2 rampb vss cap_cmim w=10u l=10u m=1
XCb3 rampb vss cap_cmim w=10u l=10u m=1
XCb4 rampb vss cap_cmim w=10u l=10u m=1
XCb5 rampb vss cap_cmim w=10u l=10u m=1
XCb6 rampb vss cap_cmim w=10u l=10u m=1
XCbt1 rampb vss cap_cmim w=10u l=10.17u m=1
XCbt2 rampb vss cap_cmim w=10u l=10.17u m=1
* osc output
XMon on1 ga vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMonc on raila on1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMop on pb vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMo1p osb on vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMo1n osb on vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMo2p osc osb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMo2n osc osb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends
