jwl start-up of the whole macro from a supply ramp
.include sg13g2_stdcell.spice
.include cells/jwl_line.spice
.include cells/jwl_core.spice
.include cells/jwl_top.spice
.param freq=1e9
.param tramp=20n
.param tstop=240n
.param tsteady=25n
.param held=0
.csparam tstop={tstop}
.csparam tsteady={tsteady}

* reltol 1e-3 in place of the project's 1e-4, with a 10 ps step limit that keeps the settled
* phases within 0.01 deg from period to period. A 20 ps limit let them wander by 0.4 deg.
.options reltol=1e-3

* supply ramp, or the full supply from the start when held=1; the flip-flops have their
* own supply with the same ramp
vdd vdd 0 pwl(0 {held*vdd} {tramp} {vdd})
vdff vdff 0 pwl(0 {held*vdd} {tramp} {vdd})

* reference current through a mirror, so IREF never leaves the rails during the ramp
iref vdd irefd 50u
xmrd irefd irefd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmro iref irefd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* default trim 100, normal mode
vtst test 0 0

* clock source on the same supply, 50 ohm, 40 ps edges, running from the start
vph phase 0 pulse(0 1 0 40p 40p {0.5/freq-40p} {1/freq})
bckp ckp 0 v=v(phase)*v(vdd)
bckn ckn 0 v=(1-v(phase))*v(vdd)
rckp ckp clkp 50
rckn ckn clkn 50

xdut clkp clkn iref 0 0 vdd test
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ rclk vdd 0 jwl_top

* flip-flop clock pin and 20 ff on every output, as in the top bench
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

.save v(vdd) v(phase) v(xdut.vbn)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
+ v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)

* measure/startup.py reads both records. The steady run, at full supply from the start,
* gives the phases and VBN that the start-up run must reach.
.control
set wr_singlescale
set wr_vecnames
tran 2p $&tstop 0 10p
wrdata startup.txt v(vdd) v(phase) v(xdut.vbn) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)

alterparam held=1
reset
tran 2p $&tsteady 0 10p
wrdata steady.txt v(vdd) v(phase) v(xdut.vbn) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
.endc
.end
