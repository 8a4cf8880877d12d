* jwl_pi17
.subckt jwl_pi17 AP AN BP BN OUTP OUTN VBN VDD VSS

* loads, shared by both pairs; about 1 kohm for 250 mV at 34 positions
xrp VDD OUTN VSS rppd w=1u l=3.7u b=0
xrn VDD OUTP VSS rppd w=1u l=3.7u b=0

* pair a, 17 positions; tails 0.7 um a position, about 22 uA from the unit's bias
xma1 OUTN AP TA VSS sg13_lv_nmos w=5.1u l=0.13u ng=17 as=1.01p ad=1.01p ps=12.2u pd=12.2u
xma2 OUTP AN TA VSS sg13_lv_nmos w=5.1u l=0.13u ng=17 as=1.01p ad=1.01p ps=12.2u pd=12.2u
xmta TA VBN VSS VSS sg13_lv_nmos w=11.9u l=0.5u ng=17 as=2.37p ad=2.37p ps=19.4u pd=19.4u

* pair b, 17 positions
xmb1 OUTN BP TB VSS sg13_lv_nmos w=5.1u l=0.13u ng=17 as=1.01p ad=1.01p ps=12.2u pd=12.2u
xmb2 OUTP BN TB VSS sg13_lv_nmos w=5.1u l=0.13u ng=17 as=1.01p ad=1.01p ps=12.2u pd=12.2u
xmtb TB VBN VSS VSS sg13_lv_nmos w=11.9u l=0.5u ng=17 as=2.37p ad=2.37p ps=19.4u pd=19.4u

* output wiring, from the drawn core's extraction
xcwp OUTP VSS cparasitic c=16f
xcwn OUTN VSS cparasitic c=16f
.ends jwl_pi17
