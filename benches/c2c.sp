jwl c2c bench
.param freq={fin}
.param cm={vdd-0.3} amp=0.3
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vdut vddut 0 {vdd}
vhalf half 0 {vdd/2}

* interpolator output modelled by its load resistance and node capacitance
vap sp 0 sin({cm} {amp/2} {freq} 0 0 0)
van sn 0 sin({cm} {amp/2} {freq} 0 0 180)
rap sp inp 1k
ran sn inn 1k
cap inp 0 20f
can inn 0 20f
xdut inp inn out vddut 0 jwl_c2c
xswap inn inp outb vdd 0 jwl_c2c
xff1 q1 out d1 vdd vdd 0 sg13g2_dfrbpq_1
xff2 q2 outb d2 vdd vdd 0 sg13g2_dfrbpq_1
cl1 out 0 20f
cl2 outb 0 20f
rd1 q1 d1 10k
rd2 q2 d2 10k

* same at 0.7 of the amplitude
vsp sp7 0 sin({cm} {0.7*amp/2} {freq} 0 0 0)
vsn sn7 0 sin({cm} {0.7*amp/2} {freq} 0 0 180)
rsp sp7 inp7 1k
rsn sn7 inn7 1k
csp inp7 0 20f
csn inn7 0 20f
xdut7 inp7 inn7 out7 vdd 0 jwl_c2c
xswap7 inn7 inp7 outb7 vdd 0 jwl_c2c
xff3 q3 out7 d3 vdd vdd 0 sg13g2_dfrbpq_1
xff4 q4 outb7 d4 vdd vdd 0 sg13g2_dfrbpq_1
cl3 out7 0 20f
cl4 outb7 0 20f
rd3 q3 d3 10k
rd4 q4 d4 10k

* dc copy for the offset sweep; vdc is half the differential input
vdc dp dcm 0
vdcm dcm 0 {cm}
bdn dn 0 v={2*cm}-v(dp)
xdc dp dn outdc vdd 0 jwl_c2c
cldc outdc 0 20f

.control
* offset: the differential input at which out crosses vdd/2
dc vdc -0.03 0.03 0.0002
meas dc vx when v(outdc)=v(half) > /dev/null
let offset_mv = 2000*vx
print offset_mv

* delay from the differential zero crossing at the pins to out at vdd/2, both rising
tran 1p 9n 4n
let vdiff = v(inp)-v(inn)
let vdiff7 = v(inp7)-v(inn7)
meas tran tin when vdiff=0 rise=2 td=5n > /dev/null
meas tran tout when v(out)=v(half) rise=1 td=$&tin > /dev/null
meas tran tfall when v(out)=v(half) fall=1 td=$&tout > /dev/null
meas tran tnext when v(out)=v(half) rise=1 td=$&tfall > /dev/null
meas tran tin7 when vdiff7=0 rise=2 td=5n > /dev/null
meas tran tout7 when v(out7)=v(half) rise=1 td=$&tin7 > /dev/null
meas tran iavg avg i(vdut) from=$&tout to=$&tnext > /dev/null
let delay_ps = 1e12*(tout-tin)
let delay_change_ps = abs(1e12*(tout7-tin7) - delay_ps)
let duty_dev_pct = abs(100*(tfall-tout)/(tnext-tout) - 50)
let current_ua = -1e6*iavg
print delay_ps delay_change_ps duty_dev_pct current_ua
.endc
.end
