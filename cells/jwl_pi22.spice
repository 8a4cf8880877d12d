* jwl_pi22
.subckt jwl_pi22 AP AN BP BN OUTP OUTN VBN VDD VSS

* loads, shared by both pairs; about 1 kohm for 250 mV at 34 positions
xrp VDD OUTN VSS rppd w=1u l=3.7u b=0
xrn VDD OUTP VSS rppd w=1u l=3.7u b=0

* pair a, 22 positions; tails 0.7 um a position, about 22 uA from the unit's bias
xma1 OUTN AP TA VSS sg13_lv_nmos w=6.6u l=0.13u ng=22 as=1.34p ad=1.25p ps=16.2u pd=15u
xma2 OUTP AN TA VSS sg13_lv_nmos w=6.6u l=0.13u ng=22 as=1.34p ad=1.25p ps=16.2u pd=15u
xmta TA VBN VSS VSS sg13_lv_nmos w=15.4u l=0.5u ng=22 as=3.14p ad=2.93p ps=25.8u pd=23.8u

* pair b, 9 positions; 22:9 sets 22.25 deg at an amplitude of 23.8 positions
xmb1 OUTN BP TB VSS sg13_lv_nmos w=2.7u l=0.13u ng=9 as=0.558p ad=0.558p ps=6.72u pd=6.72u
xmb2 OUTP BN TB VSS sg13_lv_nmos w=2.7u l=0.13u ng=9 as=0.558p ad=0.558p ps=6.72u pd=6.72u
xmtb TB VBN VSS VSS sg13_lv_nmos w=6.3u l=0.5u ng=9 as=1.3p ad=1.3p ps=10.7u pd=10.7u

* three unused positions, with their tail current split evenly to hold the common mode
xmd1 OUTN VDD TD VSS sg13_lv_nmos w=0.9u l=0.13u ng=3 as=0.216p ad=0.216p ps=2.64u pd=2.64u
xmd2 OUTP VDD TD VSS sg13_lv_nmos w=0.9u l=0.13u ng=3 as=0.216p ad=0.216p ps=2.64u pd=2.64u
xmtd TD VBN VSS VSS sg13_lv_nmos w=2.1u l=0.5u ng=3 as=0.504p ad=0.504p ps=4.24u pd=4.24u

* output wiring, from the drawn core's extraction
xcwp OUTP VSS cparasitic c=16f
xcwn OUTN VSS cparasitic c=16f
.ends jwl_pi22
