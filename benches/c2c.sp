jwl c2c bench
.include sg13g2_stdcell.spice
.param freq={fin}
.param drive=0.15 scale=1
.param tstop={12n + 3/freq}
.csparam tper={1/freq}
.csparam tstop={tstop}
.csparam supply={vdd}
* 6 ps largest step: against 2 ps it moved the delay by 0.1 ps, the delay change by 0.02 ps
* and the offset by 0.3 mV at tt, for 40 % of the CPU; at ss_hot, the slowest edges, the
* delay change read 2.84 ps at 6 and 4 ps and 2.86 ps at 2 ps
.tran 1p {tstop} 0 6p

* supplies; the converter under test has its own
vdd vdd 0 {vdd}
vdut vddut 0 {vdd}

* bias, trim 100
iref iref 0 50u
vtr2 btrim2 0 {vdd}
vtr1 btrim1 0 0
vtr0 btrim0 0 0
xbias iref btrim0 btrim1 btrim2 vbn vbn vdd 0 jwl_rbias

* i and q at the limiter common mode, q lagging by 90 deg, from 500 ohm;
* drive is the differential peak at full input
vip sip 0 sin({vdd-0.17} {scale*drive/2} {freq} 0 0 0)
vin sin 0 sin({vdd-0.17} {scale*drive/2} {freq} 0 0 180)
vqp sqp 0 sin({vdd-0.17} {scale*drive/2} {freq} 0 0 -90)
vqn sqn 0 sin({vdd-0.17} {scale*drive/2} {freq} 0 0 90)
rip sip i4p 500
rin sin i4n 500
rqp sqp q4p 500
rqn sqn q4n 500

* drivers, five units each, as in the core
xdi1 i4p i4n idp idn vbn vdd 0 jwl_cml_unit
xdi2 i4p i4n idp idn vbn vdd 0 jwl_cml_unit
xdi3 i4p i4n idp idn vbn vdd 0 jwl_cml_unit
xdi4 i4p i4n idp idn vbn vdd 0 jwl_cml_unit
xdi5 i4p i4n idp idn vbn vdd 0 jwl_cml_unit
xdq1 q4p q4n qdp qdn vbn vdd 0 jwl_cml_unit
xdq2 q4p q4n qdp qdn vbn vdd 0 jwl_cml_unit
xdq3 q4p q4n qdp qdn vbn vdd 0 jwl_cml_unit
xdq4 q4p q4n qdp qdn vbn vdd 0 jwl_cml_unit
xdq5 q4p q4n qdp qdn vbn vdd 0 jwl_cml_unit
* trunk wiring as jwl_core estimates it from the drawn core's extraction
xcwip idp 0 cparasitic c=100f
xcwin idn 0 cparasitic c=100f
xccit idp idn cparasitic c=33f
xcwqp qdp 0 cparasitic c=100f
xcwqn qdn 0 cparasitic c=100f
xccqt qdp qdn cparasitic c=33f

* all eight interpolators load i' and q' as in the core; p0 feeds the converters
xp0 idp idn qdp qdn p0p p0n vbn vdd 0 jwl_pi24
xp1 idp idn qdp qdn p1p p1n vbn vdd 0 jwl_pi22
xp2 idp idn qdp qdn p2p p2n vbn vdd 0 jwl_pi17
xp3 qdp qdn idp idn p3p p3n vbn vdd 0 jwl_pi22
xp4 qdp qdn idp idn p4p p4n vbn vdd 0 jwl_pi24
xp5 qdp qdn idn idp p5p p5n vbn vdd 0 jwl_pi22
xp6 qdp qdn idn idp p6p p6n vbn vdd 0 jwl_pi17
xp7 idn idp qdp qdn p7p p7n vbn vdd 0 jwl_pi22
xcw0p p0p 0 cparasitic c=6f
xcw0n p0n 0 cparasitic c=6f

* converter under test and its swapped twin, each into a flip-flop clock pin and 20 ff
xdut p0p p0n out vddut 0 jwl_c2c
xswap p0n p0p outb vdd 0 jwl_c2c
vd d 0 0
xff1 q1 out d vdd vdd 0 sg13g2_dfrbpq_1
xff2 q2 outb d vdd vdd 0 sg13g2_dfrbpq_1
cl1 out 0 20f
cl2 outb 0 20f

.save v(p0p) v(p0n) v(out) i(vdut)

* delays run from the crossing of the input with its own mean, which is zero without
* mismatch. Under mismatch the interpolator's dc offset moves the converter's crossing
* away from that mean, so the delay and offset figures here hold the interpolator's offset
* as well as the converter's own.
* offset_mv is the input-referred shift of the crossing, half the difference of the
* rising and falling delays times the input slope.
* the drivers compress, so the 0.7 case takes three more runs: 0.7 of the drive, then
* two secant steps towards an interpolator output of 0.7 of its full amplitude.
.control
let w = 2*pi/tper
let half = supply/2
let tfrom = tstop - 3*tper

run
let vin = v(p0p) - v(p0n)
let c1 = vin*cos(w*time)
let s1 = vin*sin(w*time)
meas tran vmean avg vin from=$&tfrom to=$&tstop
meas tran mc1 avg c1 from=$&tfrom to=$&tstop
meas tran ms1 avg s1 from=$&tfrom to=$&tstop
let vac = vin - vmean
meas tran tin when vac=0 rise=1 td=$&tfrom
meas tran tinf when vac=0 fall=1 td=$&tin
meas tran tout when v(out)=$&half rise=1 td=$&tin
meas tran toutf when v(out)=$&half fall=1 td=$&tinf
meas tran tnext when v(out)=$&half rise=1 td=$&toutf
meas tran iavg avg i(vdut) from=$&tout to=$&tnext
let amp = 2*sqrt(mc1^2 + ms1^2)
let delay_ps = 1e12*(tout - tin)
let delayf = toutf - tinf
let duty_dev_pct = abs(100*(toutf - tout)/(tnext - tout) - 50)
let offset_mv = 1000*w*amp*((tout - tin) - delayf)/2
let current_ua = -1e6*iavg
let pi_amp_mv = 1000*amp
set delay_full = "$&delay_ps"
set amp_full = "$&amp"
print delay_ps duty_dev_pct offset_mv current_ua pi_amp_mv

alterparam scale = 0.7
reset
run
let vin = v(p0p) - v(p0n)
let c1 = vin*cos(w*time)
let s1 = vin*sin(w*time)
meas tran mc1b avg c1 from=$&tfrom to=$&tstop
meas tran ms1b avg s1 from=$&tfrom to=$&tstop
let ratio_b = 2*sqrt(mc1b^2 + ms1b^2)/$amp_full
let scale_c = 0.7 + 0.3*(0.7 - ratio_b)/(1 - ratio_b)
set ratio_b = "$&ratio_b"
set scale_c = "$&scale_c"
alterparam scale = $&scale_c
reset
run
let vin = v(p0p) - v(p0n)
let c1 = vin*cos(w*time)
let s1 = vin*sin(w*time)
meas tran mc1c avg c1 from=$&tfrom to=$&tstop
meas tran ms1c avg s1 from=$&tfrom to=$&tstop
let ratio_c = 2*sqrt(mc1c^2 + ms1c^2)/$amp_full
let scale_07 = $scale_c + ($scale_c - 0.7)*(0.7 - ratio_c)/(ratio_c - $ratio_b)
alterparam scale = $&scale_07
reset
run
let vin = v(p0p) - v(p0n)
let c1 = vin*cos(w*time)
let s1 = vin*sin(w*time)
meas tran vmean7 avg vin from=$&tfrom to=$&tstop
meas tran mc17 avg c1 from=$&tfrom to=$&tstop
meas tran ms17 avg s1 from=$&tfrom to=$&tstop
meas tran omax7 max v(out) from=$&tfrom to=$&tstop
meas tran omin7 min v(out) from=$&tfrom to=$&tstop
let high7 = omax7 - 0.9*supply
let low7 = 0.1*supply - omin7
let toggles_07 = (high7 + abs(high7))*(low7 + abs(low7))/(4*abs(high7)*abs(low7))
let amp_ratio_07 = 2*sqrt(mc17^2 + ms17^2)/$amp_full
print toggles_07 amp_ratio_07
let vac = vin - vmean7
meas tran tin7 when vac=0 rise=1 td=$&tfrom
meas tran tout7 when v(out)=$&half rise=1 td=$&tin7
let delay_change_ps = abs(1e12*(tout7 - tin7) - $delay_full)
print delay_change_ps
.endc
.end
