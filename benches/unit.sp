jwl unit bench
.include cells/jwl_line.spice

vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd}
vtr1 btrim1 0 0
vtr0 btrim0 0 0
vsel sel 0 {vdd}
xbias iref btrim0 btrim1 btrim2 vbn vdd 0 jwl_rbias

* test ring broken at the mux's test input; the clock input is held static
* and the break is driven at the common mode of a unit output
vckp clkp 0 {vdd}
vckn clkn 0 0
xcm vdd vdd cmp cmn vbn vdd 0 jwl_cml_unit
vin rp cmn dc 0 ac 0.5
vinn rn cmn dc 0 ac -0.5
xmux clkp clkn rn rp sel lp ln vbn vdd 0 jwl_tmux
xline lp ln ap an bp bn dp dn vbn vdd 0 jwl_line
xqi ap an bp bn ip in vbn vdd 0 jwl_pi17
xqq bp bn an ap qp qn vbn vdd 0 jwl_pi17
xli ip in i1p i1n vbn vdd 0 jwl_cml_unit
xlq qp qn q1p q1n vbn vdd 0 jwl_cml_unit

* the loop's far end sees a mux input and the rclk converter, as in the ring
xmuxl clkp clkn dn dp sel mlp mln vbn vdd 0 jwl_tmux
xrc dp dn rclk vdd 0 jwl_c2c
crc rclk 0 20f

.control
ac dec 100 1e6 20e9
let loop = (v(dp) - v(dn))/(v(rp) - v(rn))
let stage = (v(xline.t1p) - v(xline.t1n))/(v(ap) - v(an))
let ph = 180/pi*cph(-loop)
meas ac f180 when ph=-180
let loop_mag = mag(loop)
meas ac ring_gain find loop_mag at=$&f180
let gain_dc = mag(stage[0])
print gain_dc
.endc
.end
