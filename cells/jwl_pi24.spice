* jwl_pi24
.subckt jwl_pi24 AP AN BP BN OUTP OUTN VBN VDD VSS

* loads, shared by both pairs; about 1 kohm for 250 mV at 34 positions
xrp VDD OUTN VSS rppd w=1u l=3.7u b=0
xrn VDD OUTP VSS rppd w=1u l=3.7u b=0

* pair a, 24 positions; narrow short fingers keep the load on i' and q' low,
* tails 0.7 um a position, about 22 uA from the unit's bias
xma1 OUTN AP TA VSS sg13_lv_nmos w=7.2u l=0.13u ng=24 as=1.46p ad=1.37p ps=17.5u pd=16.3u
xma2 OUTP AN TA VSS sg13_lv_nmos w=7.2u l=0.13u ng=24 as=1.46p ad=1.37p ps=17.5u pd=16.3u
xmta TA VBN VSS VSS sg13_lv_nmos w=16.8u l=0.5u ng=24 as=3.4p ad=3.19p ps=27.9u pd=25.9u

* ten unused positions, so the outputs carry 34 drain fingers like every interpolator.
* they also carry their tail current, split evenly, so that the output common mode,
* and with it the converter delay, is the same in all three cells.
xmd1 OUTN VDD TD VSS sg13_lv_nmos w=3u l=0.13u ng=10 as=0.66p ad=0.57p ps=8u pd=6.8u
xmd2 OUTP VDD TD VSS sg13_lv_nmos w=3u l=0.13u ng=10 as=0.66p ad=0.57p ps=8u pd=6.8u
xmtd TD VBN VSS VSS sg13_lv_nmos w=7u l=0.5u ng=10 as=1.54p ad=1.33p ps=12.8u pd=10.8u

* output wiring, from the drawn core's extraction
xcwp OUTP VSS cparasitic c=16f
xcwn OUTN VSS cparasitic c=16f
.ends jwl_pi24
