* jwl_acc
.subckt jwl_acc INP INN OUTP OUTN VCM VSS

* 300 fF series, about 0.85 of the signal across a unit's input capacitance
xcp INP OUTP cap_cmim w=14.1u l=14.1u
xcn INN OUTN cap_cmim w=14.1u l=14.1u

* 10 kohm to the bias: corner near 55 MHz, and little of the signal lost to the bias,
* which at 6.5 kohm cost the limiters enough gain to leave 6 % of I/Q ratio at ff_cold
xrp OUTP VCM VSS rppd w=0.5u l=19u b=0
xrn OUTN VCM VSS rppd w=0.5u l=19u b=0

* wiring, estimated
xcwp OUTP VSS cparasitic c=3f
xcwn OUTN VSS cparasitic c=3f
.ends jwl_acc
