* jwl_pi17
.subckt jwl_pi17 AP AN BP BN OUTP OUTN VBN VDD VSS

* loads, shared by both pairs, about 1 kohm; 2 um wide, because their mismatch times
* the 0.37 V dc drop is the largest offset at the converter
xrp VDD OUTN VSS rppd w=2u l=7.4u b=0
xrn VDD OUTP VSS rppd w=2u l=7.4u b=0

* pair a, 17 positions of 0.6 um by 0.26 um, four times the area of a minimum
* finger so that the pair offset stays near 2 mV
xma1 OUTN AP TA VSS sg13_lv_nmos w=10.2u l=0.26u ng=17 as=2.028p ad=2.028p ps=17.56u pd=17.56u
xma2 OUTP AN TA VSS sg13_lv_nmos w=10.2u l=0.26u ng=17 as=2.028p ad=2.028p ps=17.56u pd=17.56u

* tail, 1.4 um by 1 um a position, about 22 uA each from the unit's bias
xmta TA VBN VSS VSS sg13_lv_nmos w=23.8u l=1u ng=17 as=4.732p ad=4.732p ps=31.96u pd=31.96u

* pair b, 17 positions
xmb1 OUTN BP TB VSS sg13_lv_nmos w=10.2u l=0.26u ng=17 as=2.028p ad=2.028p ps=17.56u pd=17.56u
xmb2 OUTP BN TB VSS sg13_lv_nmos w=10.2u l=0.26u ng=17 as=2.028p ad=2.028p ps=17.56u pd=17.56u
xmtb TB VBN VSS VSS sg13_lv_nmos w=23.8u l=1u ng=17 as=4.732p ad=4.732p ps=31.96u pd=31.96u

* sinks for unused positions, all off here; every cell carries the same ten
* half-position fingers on each output, so the output poles match
xmsp OUTP VSS VSS VSS sg13_lv_nmos w=7u l=1u ng=10 as=1.54p ad=1.33p ps=12.8u pd=10.8u
xmsn OUTN VSS VSS VSS sg13_lv_nmos w=7u l=1u ng=10 as=1.54p ad=1.33p ps=12.8u pd=10.8u

* wiring to the converter pair, estimated
xcwp OUTP VSS cparasitic c=5f
xcwn OUTN VSS cparasitic c=5f
.ends jwl_pi17
