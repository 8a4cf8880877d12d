jwl pi bench
.include sg13g2_stdcell.spice
.param freq={fin}
.param btrim=4
.param edge=250p swing=0.112
.param tstop={8n + 3/freq}
.csparam tper={1/freq}
.csparam tstop={tstop}
.tran 1p {tstop} 0 3p

* supply, reference and trim code
vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd*floor(btrim/4)}
vtr1 btrim1 0 {vdd*(floor(btrim/2) - 2*floor(btrim/4))}
vtr0 btrim0 0 {vdd*(btrim - 2*floor(btrim/2))}
xbias iref btrim0 btrim1 btrim2 vbn vbn vdd 0 jwl_rbias
xvcm vcmt vcml vdd 0 jwl_vcm

* drive, q a quarter period behind i, shaped like a limiter input in the core at tt
* Each side starts from the bias in the middle of a half period, so that the operating
* point holds every coupling capacitor at its mean running charge. Starting at the edge
* of a half period leaves a differential step on the trunks that decays over about 10 ns.
vsip lip vcml pwl(0 0 10p {swing} {0.25/freq-edge/2} {swing} {0.25/freq+edge/2} {-swing}
+ {0.75/freq-edge/2} {-swing} {0.75/freq+edge/2} {swing} {1.25/freq-edge/2} {swing}) r={0.25/freq-edge/2}
vsin lin vcml pwl(0 0 10p {-swing} {0.25/freq-edge/2} {-swing} {0.25/freq+edge/2} {swing}
+ {0.75/freq-edge/2} {swing} {0.75/freq+edge/2} {-swing} {1.25/freq-edge/2} {-swing}) r={0.25/freq-edge/2}
vsqp lqp vcml pwl(0 0 10p {swing} {0.25/freq-edge/2} {swing} {0.25/freq+edge/2} {-swing}
+ {0.75/freq-edge/2} {-swing} {0.75/freq+edge/2} {swing} {1.25/freq-edge/2} {swing}) r={0.25/freq-edge/2} td={0.25/freq}
vsqn lqn vcml pwl(0 0 10p {-swing} {0.25/freq-edge/2} {-swing} {0.25/freq+edge/2} {swing}
+ {0.75/freq-edge/2} {swing} {0.75/freq+edge/2} {-swing} {1.25/freq-edge/2} {-swing}) r={0.25/freq-edge/2} td={0.25/freq}

* third and last limiters, then the path of jwl_core to the trunks
xli3 lip lin i3p i3n vbn vdd 0 jwl_cml_unit
xci4 i3p i3n i3ap i3an vcml 0 jwl_acc
xli4 i3ap i3an i4p i4n vbn vdd 0 jwl_cml_unit
xlq3 lqp lqn q3p q3n vbn vdd 0 jwl_cml_unit
xcq4 q3p q3n q3ap q3an vcml 0 jwl_acc
xlq4 q3ap q3an q4p q4n vbn vdd 0 jwl_cml_unit

xdi i4p i4n i5p i5n vcml 0 jwl_accd
xdi1 i5p i5n idp idn vbn vdd 0 jwl_cml_unit
xdi2 i5p i5n idp idn vbn vdd 0 jwl_cml_unit
xdi3 i5p i5n idp idn vbn vdd 0 jwl_cml_unit
xdi4 i5p i5n idp idn vbn vdd 0 jwl_cml_unit
xdi5 i5p i5n idp idn vbn vdd 0 jwl_cml_unit
xdq q4p q4n q5p q5n vcml 0 jwl_accd
xdq1 q5p q5n qdp qdn vbn vdd 0 jwl_cml_unit
xdq2 q5p q5n qdp qdn vbn vdd 0 jwl_cml_unit
xdq3 q5p q5n qdp qdn vbn vdd 0 jwl_cml_unit
xdq4 q5p q5n qdp qdn vbn vdd 0 jwl_cml_unit
xdq5 q5p q5n qdp qdn vbn vdd 0 jwl_cml_unit

xfi idp idn itp itn vcmt 0 jwl_lpfd
xfq qdp qdn qtp qtn vcmt 0 jwl_lpfd
xcwip itp 0 cparasitic c=20f
xcwin itn 0 cparasitic c=20f
xcwqp qtp 0 cparasitic c=20f
xcwqn qtn 0 cparasitic c=20f

* interpolators as in jwl_core
xp0 itp itn qtp qtn p0p p0n vbn vdd 0 jwl_pi24
xp1 itp itn qtp qtn p1p p1n vbn vdd 0 jwl_pi22
xp2 itp itn qtp qtn p2p p2n vbn vdd 0 jwl_pi17
xp3 qtp qtn itp itn p3p p3n vbn vdd 0 jwl_pi22
xp4 qtp qtn itp itn p4p p4n vbn vdd 0 jwl_pi24
xp5 qtp qtn itn itp p5p p5n vbn vdd 0 jwl_pi22
xp6 qtp qtn itn itp p6p p6n vbn vdd 0 jwl_pi17
xp7 itn itp qtp qtn p7p p7n vbn vdd 0 jwl_pi22

* converters as in jwl_top, each into a flip-flop clock pin and 20 ff; the
* flip-flops have their own supply
xcw0p p0p 0 cparasitic c=6f
xcw0n p0n 0 cparasitic c=6f
xcw1p p1p 0 cparasitic c=6f
xcw1n p1n 0 cparasitic c=6f
xcw2p p2p 0 cparasitic c=6f
xcw2n p2n 0 cparasitic c=6f
xcw3p p3p 0 cparasitic c=6f
xcw3n p3n 0 cparasitic c=6f
xcw4p p4p 0 cparasitic c=6f
xcw4n p4n 0 cparasitic c=6f
xcw5p p5p 0 cparasitic c=6f
xcw5n p5n 0 cparasitic c=6f
xcw6p p6p 0 cparasitic c=6f
xcw6n p6n 0 cparasitic c=6f
xcw7p p7p 0 cparasitic c=6f
xcw7n p7n 0 cparasitic c=6f

xo0 p0p p0n out0 vdd 0 jwl_c2c
xo1 p1p p1n out1 vdd 0 jwl_c2c
xo2 p2p p2n out2 vdd 0 jwl_c2c
xo3 p3p p3n out3 vdd 0 jwl_c2c
xo4 p4p p4n out4 vdd 0 jwl_c2c
xo5 p5p p5n out5 vdd 0 jwl_c2c
xo6 p6p p6n out6 vdd 0 jwl_c2c
xo7 p7p p7n out7 vdd 0 jwl_c2c
xo8 p0n p0p out8 vdd 0 jwl_c2c
xo9 p1n p1p out9 vdd 0 jwl_c2c
xo10 p2n p2p out10 vdd 0 jwl_c2c
xo11 p3n p3p out11 vdd 0 jwl_c2c
xo12 p4n p4p out12 vdd 0 jwl_c2c
xo13 p5n p5p out13 vdd 0 jwl_c2c
xo14 p6n p6p out14 vdd 0 jwl_c2c
xo15 p7n p7p out15 vdd 0 jwl_c2c

vdff vdff 0 {vdd}
vd d 0 0
xff0 q0 out0 d vdff vdff 0 sg13g2_dfrbpq_1
xff1 q1 out1 d vdff vdff 0 sg13g2_dfrbpq_1
xff2 q2 out2 d vdff vdff 0 sg13g2_dfrbpq_1
xff3 q3 out3 d vdff vdff 0 sg13g2_dfrbpq_1
xff4 q4 out4 d vdff vdff 0 sg13g2_dfrbpq_1
xff5 q5 out5 d vdff vdff 0 sg13g2_dfrbpq_1
xff6 q6 out6 d vdff vdff 0 sg13g2_dfrbpq_1
xff7 q7 out7 d vdff vdff 0 sg13g2_dfrbpq_1
xff8 q8 out8 d vdff vdff 0 sg13g2_dfrbpq_1
xff9 q9 out9 d vdff vdff 0 sg13g2_dfrbpq_1
xff10 q10 out10 d vdff vdff 0 sg13g2_dfrbpq_1
xff11 q11 out11 d vdff vdff 0 sg13g2_dfrbpq_1
xff12 q12 out12 d vdff vdff 0 sg13g2_dfrbpq_1
xff13 q13 out13 d vdff vdff 0 sg13g2_dfrbpq_1
xff14 q14 out14 d vdff vdff 0 sg13g2_dfrbpq_1
xff15 q15 out15 d vdff vdff 0 sg13g2_dfrbpq_1
cl0 out0 0 20f
cl1 out1 0 20f
cl2 out2 0 20f
cl3 out3 0 20f
cl4 out4 0 20f
cl5 out5 0 20f
cl6 out6 0 20f
cl7 out7 0 20f
cl8 out8 0 20f
cl9 out9 0 20f
cl10 out10 0 20f
cl11 out11 0 20f
cl12 out12 0 20f
cl13 out13 0 20f
cl14 out14 0 20f
cl15 out15 0 20f

.save v(itp) v(itn) v(qtp) v(qtn)
+ v(p0p) v(p0n) v(p1p) v(p1n) v(p2p) v(p2n) v(p3p) v(p3n)
+ v(p4p) v(p4n) v(p5p) v(p5n) v(p6p) v(p6n) v(p7p) v(p7n)
+ v(xp0.ta) v(xp1.ta) v(xp1.tb) v(xp2.ta) v(xp2.tb) v(xp3.ta) v(xp3.tb)
+ v(xp4.ta) v(xp5.ta) v(xp5.tb) v(xp6.ta) v(xp6.tb) v(xp7.ta) v(xp7.tb)
+ @n.xp0.xmta.nsg13_lv_nmos[vdss] @n.xp0.xmsp.nsg13_lv_nmos[vdss] @n.xp0.xmsn.nsg13_lv_nmos[vdss]
+ @n.xp4.xmta.nsg13_lv_nmos[vdss] @n.xp4.xmsp.nsg13_lv_nmos[vdss] @n.xp4.xmsn.nsg13_lv_nmos[vdss]
+ @n.xp1.xmta.nsg13_lv_nmos[vdss] @n.xp1.xmtb.nsg13_lv_nmos[vdss]
+ @n.xp1.xmsp.nsg13_lv_nmos[vdss] @n.xp1.xmsn.nsg13_lv_nmos[vdss]
+ @n.xp3.xmta.nsg13_lv_nmos[vdss] @n.xp3.xmtb.nsg13_lv_nmos[vdss]
+ @n.xp3.xmsp.nsg13_lv_nmos[vdss] @n.xp3.xmsn.nsg13_lv_nmos[vdss]
+ @n.xp5.xmta.nsg13_lv_nmos[vdss] @n.xp5.xmtb.nsg13_lv_nmos[vdss]
+ @n.xp5.xmsp.nsg13_lv_nmos[vdss] @n.xp5.xmsn.nsg13_lv_nmos[vdss]
+ @n.xp7.xmta.nsg13_lv_nmos[vdss] @n.xp7.xmtb.nsg13_lv_nmos[vdss]
+ @n.xp7.xmsp.nsg13_lv_nmos[vdss] @n.xp7.xmsn.nsg13_lv_nmos[vdss]
+ @n.xp2.xmta.nsg13_lv_nmos[vdss] @n.xp2.xmtb.nsg13_lv_nmos[vdss]
+ @n.xp6.xmta.nsg13_lv_nmos[vdss] @n.xp6.xmtb.nsg13_lv_nmos[vdss]

.control
run
linearize
let tfrom = tstop - 2*tper
let tlast = tstop - tper
let w = 2*pi/tper
let inside = time ge tfrom
let share = mean(inside)

* trunks
let vi = v(itp) - v(itn)
let vq = v(qtp) - v(qtn)
meas tran ti when vi=0 rise=last
meas tran tq when vq=0 rise=last
meas tran tif when vi=0 fall=last
let iq_sep_deg = 360*((tq - ti)/tper - floor((tq - ti)/tper))
let trunk_duty_err_deg = 360*abs((ti - tif)/tper - floor((ti - tif)/tper) - 0.5)
let ai = sqrt(mean(vi*cos(w*time)*inside)^2 + mean(vi*sin(w*time)*inside)^2)
let ai3 = sqrt(mean(vi*cos(3*w*time)*inside)^2 + mean(vi*sin(3*w*time)*inside)^2)
let trunk_amp_mv = 2000*ai/share
let trunk_h3_dbc = 20*log10(ai3/ai)

* each cell's inputs summed with its nominal weights
let s0 = 24*vi
let s1 = 22*vi + 9*vq
let s2 = 17*vi + 17*vq
let s3 = 9*vi + 22*vq
let s4 = 24*vq
let s5 = -9*vi + 22*vq
let s6 = -17*vi + 17*vq
let s7 = -22*vi + 9*vq

* phases from rising crossings in the last period, and in the one before to check settling
* cellK_lag_deg is cell k behind the weighted sum of its own inputs. It leaves out the
* trunks' own errors, so its spread under mismatch is the interpolator's alone.
let tprev = tfrom - tper/4
meas tran tpi when vi=0 rise=1 td=$&tprev
let settle_deg = 0
foreach k 0 1 2 3 4 5 6 7
  let dk = v(p{$k}p) - v(p{$k}n)
  meas tran tc{$k} when dk=0 rise=last
  meas tran ts{$k} when s{$k}=0 rise=last
  meas tran tcp{$k} when dk=0 rise=1 td=$&tpi
  let raw{$k} = 360*((tc{$k} - ti)/tper - floor((tc{$k} - ti)/tper))
  let prev{$k} = 360*((tcp{$k} - tpi)/tper - floor((tcp{$k} - tpi)/tper))
  let settle_deg = max(settle_deg, abs(raw{$k} - prev{$k}))
  let cell{$k}_lag_deg = 360*((tc{$k} - ts{$k})/tper - floor((tc{$k} - ts{$k})/tper))
  let a1 = sqrt(mean(dk*cos(w*time)*inside)^2 + mean(dk*sin(w*time)*inside)^2)
  let a3 = sqrt(mean(dk*cos(3*w*time)*inside)^2 + mean(dk*sin(3*w*time)*inside)^2)
  let cell{$k}_amp_mv = 2000*a1/share
  let cell{$k}_h3_dbc = 20*log10(a3/a1)
end

* The 24:0 cell is i' delayed by one stage, so its phase behind i' (stage_deg) is taken
* from every cell's. pi22 and pi17 are the 22:9 and 17:17 cells on i' and q'.
let stage_deg = raw0
foreach k 1 2 3 4 5 6 7
  let cell{$k}_phase_deg = 360*((raw{$k} - raw0 + 90)/360 - floor((raw{$k} - raw0 + 90)/360)) - 90
end
let pi22_phase_deg = cell1_phase_deg
let pi17_phase_deg = cell2_phase_deg

* tail headroom, the least over the last period, so over both crossings of every pair
* VDSAT is the PSP model's own vdss, saved at every time point.
let last = time ge tlast
let tail_margin_mv = 1e6
let tail_vds_mv = 1e6
foreach k 0 1 2 3 4 5 6 7
  let m = v(xp{$k}.ta) - @n.xp{$k}.xmta.nsg13_lv_nmos[vdss] + 10*(1 - last)
  let tail_margin_mv = min(tail_margin_mv, 1000*vecmin(m))
  let tail_vds_mv = min(tail_vds_mv, 1000*vecmin(v(xp{$k}.ta) + 10*(1 - last)))
end
foreach k 1 2 3 5 6 7
  let m = v(xp{$k}.tb) - @n.xp{$k}.xmtb.nsg13_lv_nmos[vdss] + 10*(1 - last)
  let tail_margin_mv = min(tail_margin_mv, 1000*vecmin(m))
  let tail_vds_mv = min(tail_vds_mv, 1000*vecmin(v(xp{$k}.tb) + 10*(1 - last)))
end
* sinks of the unused positions, which are off in the 17:17 cells
let sink_margin_mv = 1e6
foreach k 0 1 3 4 5 7
  let mp = v(p{$k}p) - @n.xp{$k}.xmsp.nsg13_lv_nmos[vdss] + 10*(1 - last)
  let mn = v(p{$k}n) - @n.xp{$k}.xmsn.nsg13_lv_nmos[vdss] + 10*(1 - last)
  let sink_margin_mv = min(sink_margin_mv, 1000*min(vecmin(mp), vecmin(mn)))
end
let tail_margin_mv = min(tail_margin_mv, sink_margin_mv)

* a run still settling prints no phase
print settle_deg
if settle_deg < 0.2
  print stage_deg pi22_phase_deg pi17_phase_deg
  foreach k 1 2 3 4 5 6 7
    print cell{$k}_phase_deg
  end
  foreach k 0 1 2 3 4 5 6 7
    print cell{$k}_lag_deg
  end
else
  echo "phases moved by more than 0.2 deg between the last two periods"
end
print trunk_amp_mv trunk_h3_dbc iq_sep_deg trunk_duty_err_deg
foreach k 0 1 2 3 4 5 6 7
  print cell{$k}_amp_mv cell{$k}_h3_dbc
end
print tail_margin_mv tail_vds_mv sink_margin_mv
.endc
.end
