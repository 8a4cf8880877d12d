jwl unit bench
.include cells/jwl_line.spice
.include cells/jwl_core.spice

vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd}
vtr1 btrim1 0 0
vtr0 btrim0 0 0
vsel sel 0 {vdd}
xbias iref btrim0 btrim1 btrim2 vbn vbn vdd 0 jwl_rbias

* test ring broken at the mux's test input; the clock input is held static
* and the break is driven at the common mode of a unit output
vckp ckp 0 {vdd}
vckn ckn 0 0
rckp ckp clkp 50
rckn ckn clkn 50
xcm vdd vdd cmp cmn vbn vdd 0 jwl_cml_unit
vin rp cmn dc 0 ac 0.5
vinn rn cmn dc 0 ac -0.5
xmux clkp clkn rn rp sel lp ln vbn vdd 0 jwl_tmux
xcore lp ln dp dn p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n
+ vbn vdd 0 jwl_core

* the loop's far end sees a mux input and the rclk converter, as in the ring
xmuxl clkp clkn dn dp sel mlp mln vbn vdd 0 jwl_tmux
xrc dp dn rclk vdd 0 jwl_c2c
crc rclk 0 20f

.control
ac dec 100 1e6 20e9
let loop = (v(dp) - v(dn))/(v(rp) - v(rn))
let stage = (v(xcore.xline.t1p) - v(xcore.xline.t1n))/(v(xcore.ap) - v(xcore.an))
let ph = 180/pi*cph(-loop)
meas ac f180 when ph=-180
let loop_mag = mag(loop)
meas ac ring_gain find loop_mag at=$&f180
let gain_dc = mag(stage[0])
print gain_dc
.endc
.end
