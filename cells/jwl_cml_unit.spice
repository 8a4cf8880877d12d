* jwl_cml_unit
.subckt jwl_cml_unit INP INN OUTP OUTN VBN VDD VSS

* loads, 1.35 kohm: 0.34 V swing at 250 uA
xrp VDD OUTN VSS rppd w=1u l=5u b=0
xrn VDD OUTP VSS rppd w=1u l=5u b=0

* pair, wide for gm/id near 13 so the small-signal gain stays above 1.5
xm1 OUTN INP TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xm2 OUTP INN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u

* tail, 250 uA; long l for output resistance and matching to the replica
xmt TAIL VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* wiring, estimated
xcwp OUTP VSS cparasitic c=3f
xcwn OUTN VSS cparasitic c=3f
.ends jwl_cml_unit
