jwl top bench
.include sg13g2_stdcell.spice
.include cells/jwl_line.spice
.include cells/jwl_core.spice
.include cells/jwl_top.spice
.param freq={fin}
.param tstop={12n + 4/freq}
.csparam tper={1/freq}
.csparam tstop={tstop}
.csparam supply={vdd}
.tran 1p {tstop} 0 3p

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd}
vtr1 btrim1 0 0
vtr0 btrim0 0 0
vtest test 0 0

* 50 ohm clock source, 40 ps edges
vckp ckp 0 pulse(0 {vdd} 0 40p 40p {0.5/freq-40p} {1/freq})
vckn ckn 0 pulse({vdd} 0 0 40p 40p {0.5/freq-40p} {1/freq})
rckp ckp clkp 50
rckn ckn clkn 50

xdut clkp clkn iref btrim0 btrim1 btrim2 test
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ rclk vdd 0 jwl_top

* flip-flop clock pin and 20 ff on every output
vd d 0 0
xff0 q0 out0 d vdd vdd 0 sg13g2_dfrbpq_1
xff1 q1 out1 d vdd vdd 0 sg13g2_dfrbpq_1
xff2 q2 out2 d vdd vdd 0 sg13g2_dfrbpq_1
xff3 q3 out3 d vdd vdd 0 sg13g2_dfrbpq_1
xff4 q4 out4 d vdd vdd 0 sg13g2_dfrbpq_1
xff5 q5 out5 d vdd vdd 0 sg13g2_dfrbpq_1
xff6 q6 out6 d vdd vdd 0 sg13g2_dfrbpq_1
xff7 q7 out7 d vdd vdd 0 sg13g2_dfrbpq_1
xff8 q8 out8 d vdd vdd 0 sg13g2_dfrbpq_1
xff9 q9 out9 d vdd vdd 0 sg13g2_dfrbpq_1
xff10 q10 out10 d vdd vdd 0 sg13g2_dfrbpq_1
xff11 q11 out11 d vdd vdd 0 sg13g2_dfrbpq_1
xff12 q12 out12 d vdd vdd 0 sg13g2_dfrbpq_1
xff13 q13 out13 d vdd vdd 0 sg13g2_dfrbpq_1
xff14 q14 out14 d vdd vdd 0 sg13g2_dfrbpq_1
xff15 q15 out15 d vdd vdd 0 sg13g2_dfrbpq_1
xffr qr rclk d vdd vdd 0 sg13g2_dfrbpq_1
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

.control
run
let tfrom = tstop - 3*tper
meas tran idd avg i(vdd) from=$&tfrom to=$&tstop
let power_mw = -idd*supply*1000
print power_mw
set wr_singlescale
set wr_vecnames
wrdata outputs.txt v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
.endc
.end
