* jwl_core
.subckt jwl_core INP INN DP DN
+ P0P P0N P1P P1N P2P P2N P3P P3N P4P P4N P5P P5N P6P P6N P7P P7N VCML VBN VDD VSS

xline INP INN AP AN BP BN DP DN VBN VDD VSS jwl_line
xvcm VCMT VCML VDD VSS jwl_vcm

* quadrature stage: i = a + b, q = b - a, so q lags i by 90 degrees and the
* phases below come out as delays
xqi AP AN BP BN IP IN VBN VDD VSS jwl_qs
xqq BP BN AN AP QP QN VBN VDD VSS jwl_qs

* low-pass ahead of the limiters: the line's harmonics would otherwise move
* the crossings of i and q away from quadrature whenever the line is not at 90 deg
xfi0 IP IN I0P I0N VSS jwl_lpf
xfq0 QP QN Q0P Q0N VSS jwl_lpf

* limiters, five, because the coupling between stages costs each about a fifth of its
* gain; every one is ac coupled, so neither the input's duty error nor a stage's offset
* is amplified down the path
xci1 I0P I0N I0AP I0AN VCML VSS jwl_acc
xli1 I0AP I0AN I1P I1N VBN VDD VSS jwl_cml_unit
xci2 I1P I1N I1AP I1AN VCML VSS jwl_acc
xli2 I1AP I1AN I2P I2N VBN VDD VSS jwl_cml_unit
xci3 I2P I2N I2AP I2AN VCML VSS jwl_acc
xli3 I2AP I2AN I3P I3N VBN VDD VSS jwl_cml_unit
xci4 I3P I3N I3AP I3AN VCML VSS jwl_acc
xli4 I3AP I3AN I4P I4N VBN VDD VSS jwl_cml_unit
xci5 I4P I4N I4AP I4AN VCML VSS jwl_acc
xli5 I4AP I4AN I5P I5N VBN VDD VSS jwl_cml_unit
xcq1 Q0P Q0N Q0AP Q0AN VCML VSS jwl_acc
xlq1 Q0AP Q0AN Q1P Q1N VBN VDD VSS jwl_cml_unit
xcq2 Q1P Q1N Q1AP Q1AN VCML VSS jwl_acc
xlq2 Q1AP Q1AN Q2P Q2N VBN VDD VSS jwl_cml_unit
xcq3 Q2P Q2N Q2AP Q2AN VCML VSS jwl_acc
xlq3 Q2AP Q2AN Q3P Q3N VBN VDD VSS jwl_cml_unit
xcq4 Q3P Q3N Q3AP Q3AN VCML VSS jwl_acc
xlq4 Q3AP Q3AN Q4P Q4N VBN VDD VSS jwl_cml_unit
xcq5 Q4P Q4N Q4AP Q4AN VCML VSS jwl_acc
xlq5 Q4AP Q4AN Q5P Q5N VBN VDD VSS jwl_cml_unit

* drivers, five units each, behind a low-pass and a coupling capacitor
xdi I5P I5N IGP IGN VCML VSS jwl_accd
xdi1 IGP IGN IDP IDN VBN VDD VSS jwl_cml_unit
xdi2 IGP IGN IDP IDN VBN VDD VSS jwl_cml_unit
xdi3 IGP IGN IDP IDN VBN VDD VSS jwl_cml_unit
xdi4 IGP IGN IDP IDN VBN VDD VSS jwl_cml_unit
xdi5 IGP IGN IDP IDN VBN VDD VSS jwl_cml_unit
xdq Q5P Q5N QGP QGN VCML VSS jwl_accd
xdq1 QGP QGN QDP QDN VBN VDD VSS jwl_cml_unit
xdq2 QGP QGN QDP QDN VBN VDD VSS jwl_cml_unit
xdq3 QGP QGN QDP QDN VBN VDD VSS jwl_cml_unit
xdq4 QGP QGN QDP QDN VBN VDD VSS jwl_cml_unit
xdq5 QGP QGN QDP QDN VBN VDD VSS jwl_cml_unit

* trunks i' and q', ac coupled onto VCMT
xfi IDP IDN ITP ITN VCMT VSS jwl_lpfd
xfq QDP QDN QTP QTN VCMT VSS jwl_lpfd

* interpolators, 0 to 157.5 degrees behind i'
xp0 ITP ITN QTP QTN P0P P0N VBN VDD VSS jwl_pi24
xp1 ITP ITN QTP QTN P1P P1N VBN VDD VSS jwl_pi22
xp2 ITP ITN QTP QTN P2P P2N VBN VDD VSS jwl_pi17
xp3 QTP QTN ITP ITN P3P P3N VBN VDD VSS jwl_pi22
xp4 QTP QTN ITP ITN P4P P4N VBN VDD VSS jwl_pi24
xp5 QTP QTN ITN ITP P5P P5N VBN VDD VSS jwl_pi22
xp6 QTP QTN ITN ITP P6P P6N VBN VDD VSS jwl_pi17
xp7 ITN ITP QTP QTN P7P P7N VBN VDD VSS jwl_pi22

* trunks of i' and q', estimated for equal 150 um runs
xcwip ITP VSS cparasitic c=20f
xcwin ITN VSS cparasitic c=20f
xcwqp QTP VSS cparasitic c=20f
xcwqn QTN VSS cparasitic c=20f
.ends jwl_core
