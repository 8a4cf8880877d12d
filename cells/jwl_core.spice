* jwl_core
.subckt jwl_core INP INN DP DN
+ P0P P0N P1P P1N P2P P2N P3P P3N P4P P4N P5P P5N P6P P6N P7P P7N VBN VDD VSS

xline INP INN AP AN BP BN DP DN VBN VDD VSS jwl_line

* quadrature stage: i = a + b, q = b - a, so q lags i by 90 degrees and the
* phases below come out as delays
xqi AP AN BP BN IP IN VBN VDD VSS jwl_pi17
xqq BP BN AN AP QP QN VBN VDD VSS jwl_pi17

* low-pass ahead of the limiters: the line's harmonics would otherwise move
* the crossings of i and q away from quadrature whenever the line is not at 90 deg
xfi0 IP IN I0P I0N VSS jwl_lpf
xfq0 QP QN Q0P Q0N VSS jwl_lpf

* limiters, six, because the drawn line reaches about 137 deg at ss_hot and 1.1 GHz
xli1 I0P I0N I1P I1N VBN VDD VSS jwl_cml_unit
xli2 I1P I1N I2P I2N VBN VDD VSS jwl_cml_unit
xli3 I2P I2N I3P I3N VBN VDD VSS jwl_cml_unit
xli4 I3P I3N I6P I6N VBN VDD VSS jwl_cml_unit
xli5 I6P I6N I7P I7N VBN VDD VSS jwl_cml_unit
xli6 I7P I7N I5P I5N VBN VDD VSS jwl_cml_unit
xlq1 Q0P Q0N Q1P Q1N VBN VDD VSS jwl_cml_unit
xlq2 Q1P Q1N Q2P Q2N VBN VDD VSS jwl_cml_unit
xlq3 Q2P Q2N Q3P Q3N VBN VDD VSS jwl_cml_unit
xlq4 Q3P Q3N Q6P Q6N VBN VDD VSS jwl_cml_unit
xlq5 Q6P Q6N Q7P Q7N VBN VDD VSS jwl_cml_unit
xlq6 Q7P Q7N Q5P Q5N VBN VDD VSS jwl_cml_unit

* pre-drivers, two units each, because the last limiter alone loses the signal into the
* low-pass with the five drivers' gates on its output
xei1 I5P I5N I8P I8N VBN VDD VSS jwl_cml_unit
xei2 I5P I5N I8P I8N VBN VDD VSS jwl_cml_unit
xeq1 Q5P Q5N Q8P Q8N VBN VDD VSS jwl_cml_unit
xeq2 Q5P Q5N Q8P Q8N VBN VDD VSS jwl_cml_unit

* low-pass ahead of the drivers
xfi I8P I8N I4P I4N VSS jwl_lpf
xfq Q8P Q8N Q4P Q4N VSS jwl_lpf

* drivers, five units each for the 120 interpolator positions
xdi1 I4P I4N IDP IDN VBN VDD VSS jwl_cml_unit
xdi2 I4P I4N IDP IDN VBN VDD VSS jwl_cml_unit
xdi3 I4P I4N IDP IDN VBN VDD VSS jwl_cml_unit
xdi4 I4P I4N IDP IDN VBN VDD VSS jwl_cml_unit
xdi5 I4P I4N IDP IDN VBN VDD VSS jwl_cml_unit
xdq1 Q4P Q4N QDP QDN VBN VDD VSS jwl_cml_unit
xdq2 Q4P Q4N QDP QDN VBN VDD VSS jwl_cml_unit
xdq3 Q4P Q4N QDP QDN VBN VDD VSS jwl_cml_unit
xdq4 Q4P Q4N QDP QDN VBN VDD VSS jwl_cml_unit
xdq5 Q4P Q4N QDP QDN VBN VDD VSS jwl_cml_unit

* interpolators, 0 to 157.5 degrees behind i
xp0 IDP IDN QDP QDN P0P P0N VBN VDD VSS jwl_pi24
xp1 IDP IDN QDP QDN P1P P1N VBN VDD VSS jwl_pi22
xp2 IDP IDN QDP QDN P2P P2N VBN VDD VSS jwl_pi17
xp3 QDP QDN IDP IDN P3P P3N VBN VDD VSS jwl_pi22
xp4 QDP QDN IDP IDN P4P P4N VBN VDD VSS jwl_pi24
xp5 QDP QDN IDN IDP P5P P5N VBN VDD VSS jwl_pi22
xp6 QDP QDN IDN IDP P6P P6N VBN VDD VSS jwl_pi17
xp7 IDN IDP QDP QDN P7P P7N VBN VDD VSS jwl_pi22

* wiring from the drawn core's extraction
xcwip IDP VSS cparasitic c=100f
xcwin IDN VSS cparasitic c=100f
xccit IDP IDN cparasitic c=33f
xcwqp QDP VSS cparasitic c=100f
xcwqn QDN VSS cparasitic c=100f
xccqt QDP QDN cparasitic c=33f
xcwdip I4P VSS cparasitic c=25f
xcwdin I4N VSS cparasitic c=25f
xcwdqp Q4P VSS cparasitic c=25f
xcwdqn Q4N VSS cparasitic c=25f
xcwep I8P VSS cparasitic c=12f
xcwen I8N VSS cparasitic c=12f
xcweqp Q8P VSS cparasitic c=12f
xcweqn Q8N VSS cparasitic c=12f
xccie I8P I8N cparasitic c=4f
xcceq Q8P Q8N cparasitic c=4f
xcwsip IP VSS cparasitic c=4f
xcwsin IN VSS cparasitic c=4f
xcwsqp QP VSS cparasitic c=4f
xcwsqn QN VSS cparasitic c=4f
.ends jwl_core
