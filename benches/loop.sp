jwl replica bias loop stability
.include cells/jwl_line.spice
.include cells/jwl_core.spice

vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd}
vtr1 btrim1 0 0
vtr0 btrim0 0 0
vtest test 0 0

* loop broken at the replica tail gate, which loads it with a gate alone: the inductor
* closes the loop for the operating point, and the capacitor injects the test signal
xbias iref btrim0 btrim1 btrim2 vbn vbnr vdd 0 jwl_rbias
lbreak vbn vbnr 1e6
cbreak vbnr inject 1
vinject inject 0 dc 0 ac 1

* the replica tail gate's load on vbn, restored by a copy of the replica half-unit
xrl vdd rd 0 rppd w=1u l=5u b=0
xmr rd vdd rt 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xmrt rt vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* every other tail on vbn: the macro as jwl_top builds it, with the clock static
vckp ckp 0 {vdd}
vckn ckn 0 0
rckp ckp clkp 50
rckn ckn clkn 50
xmux clkp clkn dn dp test lp ln vbn vdd 0 jwl_tmux
xcore lp ln dp dn p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n
+ vbn vdd 0 jwl_core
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
xorc dp dn rclk vdd 0 jwl_c2c

* vbn wiring across the core, estimated for about 600 um; the cells carry none
xcwb vbn 0 cparasitic c=100f

.control
ac dec 40 1e3 1e10
let t = -v(vbn)/v(vbnr)
let tdb = db(t)
let margin = 180 + 180/pi*cph(t)
meas ac dc_gain_db find tdb at=1e3
meas ac ugb_hz when tdb=0
meas ac pm_deg find margin when tdb=0
.endc
.end
