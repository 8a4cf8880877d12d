jwl model path bench
.param tstop={8n + 3/fin}
.csparam tstop={tstop}
.tran 1p {tstop} 0 6p

vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd*b2}
vtr1 btrim1 0 {vdd*b1}
vtr0 btrim0 0 {vdd*b0}
xbias iref btrim0 btrim1 btrim2 vbn vbn vdd 0 jwl_rbias

* line ends as equal sines, b lagging a by the line phase, so that only the
* amplitude ratio of i and q reaches the limiters and any quadrature error is theirs
vap sap 0 sin({cm} {amp/2} {fin} 0 0 90)
van san 0 sin({cm} {amp/2} {fin} 0 0 -90)
vbp sbp 0 sin({cm} {amp/2} {fin} 0 0 {90-phase})
vbn sbn 0 sin({cm} {amp/2} {fin} 0 0 {-90-phase})
rap sap ap 100
ran san an 100
rbp sbp bp 100
rbn sbn bn 100

* jwl_core from the quadrature stage on
xqi ap an bp bn ip in vbn vdd 0 jwl_pi17
xqq bp bn an ap qp qn vbn vdd 0 jwl_pi17
xfi0 ip in i0p i0n 0 jwl_lpf
xfq0 qp qn q0p q0n 0 jwl_lpf
xli1 i0p i0n i1p i1n vbn vdd 0 jwl_cml_unit
xli2 i1p i1n i2p i2n vbn vdd 0 jwl_cml_unit
xli3 i2p i2n i3p i3n vbn vdd 0 jwl_cml_unit
xli4 i3p i3n i6p i6n vbn vdd 0 jwl_cml_unit
xli5 i6p i6n i7p i7n vbn vdd 0 jwl_cml_unit
xli6 i7p i7n i5p i5n vbn vdd 0 jwl_cml_unit
xlq1 q0p q0n q1p q1n vbn vdd 0 jwl_cml_unit
xlq2 q1p q1n q2p q2n vbn vdd 0 jwl_cml_unit
xlq3 q2p q2n q3p q3n vbn vdd 0 jwl_cml_unit
xlq4 q3p q3n q6p q6n vbn vdd 0 jwl_cml_unit
xlq5 q6p q6n q7p q7n vbn vdd 0 jwl_cml_unit
xlq6 q7p q7n q5p q5n vbn vdd 0 jwl_cml_unit
xei1 i5p i5n i8p i8n vbn vdd 0 jwl_cml_unit
xei2 i5p i5n i8p i8n vbn vdd 0 jwl_cml_unit
xeq1 q5p q5n q8p q8n vbn vdd 0 jwl_cml_unit
xeq2 q5p q5n q8p q8n vbn vdd 0 jwl_cml_unit
xfi i8p i8n i4p i4n 0 jwl_lpf
xfq q8p q8n q4p q4n 0 jwl_lpf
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
xcwip idp 0 cparasitic c=100f
xcwin idn 0 cparasitic c=100f
xccit idp idn cparasitic c=33f
xcwqp qdp 0 cparasitic c=100f
xcwqn qdn 0 cparasitic c=100f
xccqt qdp qdn cparasitic c=33f
xcwdip i4p 0 cparasitic c=25f
xcwdin i4n 0 cparasitic c=25f
xcwdqp q4p 0 cparasitic c=25f
xcwdqn q4n 0 cparasitic c=25f
xcwep i8p 0 cparasitic c=12f
xcwen i8n 0 cparasitic c=12f
xcweqp q8p 0 cparasitic c=12f
xcweqn q8n 0 cparasitic c=12f
xccie i8p i8n cparasitic c=4f
xcceq q8p q8n cparasitic c=4f
xcwsip ip 0 cparasitic c=4f
xcwsin in 0 cparasitic c=4f
xcwsqp qp 0 cparasitic c=4f
xcwsqn qn 0 cparasitic c=4f

* the eight interpolators load the trunks; their own outputs carry the converter
* pairs of the top level
xp0 idp idn qdp qdn p0p p0n vbn vdd 0 jwl_pi24
xp1 idp idn qdp qdn p1p p1n vbn vdd 0 jwl_pi22
xp2 idp idn qdp qdn p2p p2n vbn vdd 0 jwl_pi17
xp3 qdp qdn idp idn p3p p3n vbn vdd 0 jwl_pi22
xp4 qdp qdn idp idn p4p p4n vbn vdd 0 jwl_pi24
xp5 qdp qdn idn idp p5p p5n vbn vdd 0 jwl_pi22
xp6 qdp qdn idn idp p6p p6n vbn vdd 0 jwl_pi17
xp7 idn idp qdp qdn p7p p7n vbn vdd 0 jwl_pi22
xo0 p0p p0n o0 vdd 0 jwl_c2c
xo1 p1p p1n o1 vdd 0 jwl_c2c
xo2 p2p p2n o2 vdd 0 jwl_c2c
xo3 p3p p3n o3 vdd 0 jwl_c2c
xo4 p4p p4n o4 vdd 0 jwl_c2c
xo5 p5p p5n o5 vdd 0 jwl_c2c
xo6 p6p p6n o6 vdd 0 jwl_c2c
xo7 p7p p7n o7 vdd 0 jwl_c2c
xo8 p0n p0p o8 vdd 0 jwl_c2c
xo9 p1n p1p o9 vdd 0 jwl_c2c
xo10 p2n p2p o10 vdd 0 jwl_c2c
xo11 p3n p3p o11 vdd 0 jwl_c2c
xo12 p4n p4p o12 vdd 0 jwl_c2c
xo13 p5n p5p o13 vdd 0 jwl_c2c
xo14 p6n p6p o14 vdd 0 jwl_c2c
xo15 p7n p7p o15 vdd 0 jwl_c2c
cl0 o0 0 22.8f
cl1 o1 0 22.8f
cl2 o2 0 22.8f
cl3 o3 0 22.8f
cl4 o4 0 22.8f
cl5 o5 0 22.8f
cl6 o6 0 22.8f
cl7 o7 0 22.8f
cl8 o8 0 22.8f
cl9 o9 0 22.8f
cl10 o10 0 22.8f
cl11 o11 0 22.8f
cl12 o12 0 22.8f
cl13 o13 0 22.8f
cl14 o14 0 22.8f
cl15 o15 0 22.8f

.save v(i4p) v(i4n) v(i0p) v(i0n) v(q0p) v(q0n) v(idp) v(idn) v(qdp) v(qdn) v(i5p) v(i5n) v(q5p) v(q5n)

.control
run
linearize
let vi0 = v(i0p) - v(i0n)
let vq0 = v(q0p) - v(q0n)
let vi5 = v(i5p) - v(i5n)
let vq5 = v(q5p) - v(q5n)
let vi4 = v(i4p) - v(i4n)
let vit = v(idp) - v(idn)
let vqt = v(qdp) - v(qdn)
let vcm = (v(idp) + v(idn) + v(qdp) + v(qdn))/4
set wr_singlescale
set wr_vecnames
wrdata path.txt vi0 vq0 vi5 vq5 vi4 vit vqt vcm
.endc
.end
