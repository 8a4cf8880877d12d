jwl top bench
.include sg13g2_stdcell.spice
.include cells/jwl_line.spice
.include cells/jwl_core.spice
.include cells/jwl_top.spice
.param freq={fin}
.param duty=0.5
.param tstop={12n + 4/freq}
.csparam tper={1/freq}
.csparam tstop={tstop}
.csparam supply={vdd}
* 4 ps largest step. 6 ps moved the maximum step by only 0.005 deg at tt and 1.0 GHz, but at
* ss_hot and 1.1 GHz, where the converters follow the smallest inputs, it read 3.23 deg of
* step and 4.14 % of duty error against 2.21 deg and 2.19 % at 3 and 4 ps (design notes);
* 4 ps costs 20 % more CPU than 6 ps
.tran 1p {tstop} 0 4p

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd}
vtr1 btrim1 0 0
vtr0 btrim0 0 0
vtest test 0 0

* 50 ohm clock source, 40 ps edges, duty cycle of clkp set by duty
vckp ckp 0 pulse(0 {vdd} 0 40p 40p {duty/freq-40p} {1/freq})
vckn ckn 0 pulse({vdd} 0 0 40p 40p {duty/freq-40p} {1/freq})
rckp ckp clkp 50
rckn ckn clkn 50

xdut clkp clkn iref btrim0 btrim1 btrim2 test
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ rclk vdd 0 jwl_top

* flip-flop clock pin and 20 ff on every output; the flip-flops have their own
* supply, so that power_mw is the macro's alone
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
xffr qr rclk d vdff vdff 0 sg13g2_dfrbpq_1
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
clr rclk 0 20f

.save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
+ v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) i(vdd)
+ v(xdut.p0p) v(xdut.p0n) v(xdut.p1p) v(xdut.p1n) v(xdut.p2p) v(xdut.p2n) v(xdut.p3p) v(xdut.p3n)
+ v(xdut.p4p) v(xdut.p4n) v(xdut.p5p) v(xdut.p5n) v(xdut.p6p) v(xdut.p6n) v(xdut.p7p) v(xdut.p7n)
+ v(xdut.xcore.ap) v(xdut.xcore.an) v(xdut.xcore.bp) v(xdut.xcore.bn)
+ v(xdut.xcore.i5p) v(xdut.xcore.i5n) v(xdut.xcore.q5p) v(xdut.xcore.q5n)
+ v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.qdp) v(xdut.xcore.qdn)

.control
run
linearize
let tfrom = tstop - 2*tper
meas tran idd avg i(vdd) from=$&tfrom to=$&tstop
let power_mw = -idd*supply*1000
print power_mw

* fundamental and third harmonic over the last two periods, by a plain dft
let w = 2*pi/tper
let inside = time ge tfrom
let share = mean(inside)
let va = v(xdut.xcore.ap) - v(xdut.xcore.an)
let vb = v(xdut.xcore.bp) - v(xdut.xcore.bn)
let vi = v(xdut.xcore.i5p) - v(xdut.xcore.i5n)
let vq = v(xdut.xcore.q5p) - v(xdut.xcore.q5n)
let aa = sqrt(mean(va*cos(w*time)*inside)^2 + mean(va*sin(w*time)*inside)^2)
let ab = sqrt(mean(vb*cos(w*time)*inside)^2 + mean(vb*sin(w*time)*inside)^2)
let ai = sqrt(mean(vi*cos(w*time)*inside)^2 + mean(vi*sin(w*time)*inside)^2)
let aq = sqrt(mean(vq*cos(w*time)*inside)^2 + mean(vq*sin(w*time)*inside)^2)
let b_over_a = ab/aa
let iq_ratio = max(ai/aq, aq/ai)

* i' and q' at the driver outputs, where the interpolators see them
let vit = v(xdut.xcore.idp) - v(xdut.xcore.idn)
let vqt = v(xdut.xcore.qdp) - v(xdut.xcore.qdn)
meas tran ti when vit=0 rise=last
meas tran tq when vqt=0 rise=last
meas tran tif when vit=0 fall=last
meas tran tqf when vqt=0 fall=last
let iq_sep_deg = 360*((tq - ti)/tper - floor((tq - ti)/tper))
let duty_i = (ti - tif)/tper - floor((ti - tif)/tper)
let duty_q = (tq - tqf)/tper - floor((tq - tqf)/tper)
let iq_duty_err_deg = 360*max(abs(duty_i - 0.5), abs(duty_q - 0.5))
let ait = sqrt(mean(vit*cos(w*time)*inside)^2 + mean(vit*sin(w*time)*inside)^2)
let aqt = sqrt(mean(vqt*cos(w*time)*inside)^2 + mean(vqt*sin(w*time)*inside)^2)
let trunk_amp_mv = 2000*min(ait, aqt)/share
let iq_ratio_trunk = max(ait/aqt, aqt/ait)

let h3_dbc = -200
let pi_amp_mv = 1e6
foreach k 0 1 2 3 4 5 6 7
  let dk = v(xdut.p{$k}p) - v(xdut.p{$k}n)
  let a1 = sqrt(mean(dk*cos(w*time)*inside)^2 + mean(dk*sin(w*time)*inside)^2)
  let a3 = sqrt(mean(dk*cos(3*w*time)*inside)^2 + mean(dk*sin(3*w*time)*inside)^2)
  let h3_dbc = max(h3_dbc, 20*log10(a3/a1))
  let pi_amp_mv = min(pi_amp_mv, 2000*a1/share)
end
print b_over_a iq_ratio iq_ratio_trunk iq_sep_deg iq_duty_err_deg trunk_amp_mv h3_dbc pi_amp_mv

set wr_singlescale
set wr_vecnames
wrdata outputs.txt v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
wrdata interpolators.txt v(xdut.p0p) v(xdut.p0n) v(xdut.p1p) v(xdut.p1n) v(xdut.p2p) v(xdut.p2n) v(xdut.p3p) v(xdut.p3n) v(xdut.p4p) v(xdut.p4n) v(xdut.p5p) v(xdut.p5n) v(xdut.p6p) v(xdut.p6n) v(xdut.p7p) v(xdut.p7n)
.endc
.end
