* jwl_acin
.subckt jwl_acin INP INN OUTP OUTN VCM VSS

* 500 fF series over 500 fF shunt halves the rail-to-rail clock, so the mux gates
* stay within the supply range around VCM
xcsp INP OUTP cap_cmim w=18.3u l=18.3u
xcsn INN OUTN cap_cmim w=18.3u l=18.3u
xcgp OUTP VSS cap_cmim w=18.3u l=18.3u
xcgn OUTN VSS cap_cmim w=18.3u l=18.3u

* 5.2 kohm to the bias: corner near 30 MHz, settled within a few ns
xrp OUTP VCM VSS rppd w=0.5u l=10u b=0
xrn OUTN VCM VSS rppd w=0.5u l=10u b=0
.ends jwl_acin
