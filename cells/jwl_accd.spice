* jwl_accd
.subckt jwl_accd INP INN OUTP OUTN VCM VSS

* 1 pF series, about 0.85 of the signal across the five driver units' inputs
xcp INP OUTP cap_cmim w=26u l=26u
xcn INN OUTN cap_cmim w=26u l=26u

* 2.6 kohm to the bias, so the high-pass corner sits near 60 MHz
xrp OUTP VCM VSS rppd w=0.5u l=5u b=0
xrn OUTN VCM VSS rppd w=0.5u l=5u b=0

* wiring, estimated
xcwp OUTP VSS cparasitic c=5f
xcwn OUTN VSS cparasitic c=5f
.ends jwl_accd
