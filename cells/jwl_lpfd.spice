* jwl_lpfd
.subckt jwl_lpfd INP INN OUTP OUTN VCM VSS

* 2 pF series and 1.35 kohm to the bias: corner near 60 MHz, and no dc path from the
* drivers to the interpolators, so the drivers' offsets do not reach them. The drivers'
* output resistance with the trunk and the interpolator gates is the last pole.
xcsp INP OUTP cap_cmim w=36.5u l=36.5u
xcsn INN OUTN cap_cmim w=36.5u l=36.5u
xrbp OUTP VCM VSS rppd w=1u l=5u b=0
xrbn OUTN VCM VSS rppd w=1u l=5u b=0
.ends jwl_lpfd
