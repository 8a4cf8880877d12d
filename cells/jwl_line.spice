* jwl_line
.subckt jwl_line INP INN AP AN BP BN DP DN VBN VDD VSS

* d0 ahead of buf, so that buf is driven and loaded exactly as u4 is and b
* is a delayed copy of a; the mux output stage carries a second pair
xd0 INP INN D0P D0N VBN VDD VSS jwl_cml_unit
xbuf D0P D0N AP AN VBN VDD VSS jwl_cml_unit
xu1 AP AN T1P T1N VBN VDD VSS jwl_cml_unit
xu2 T1P T1N T2P T2N VBN VDD VSS jwl_cml_unit
xu3 T2P T2N T3P T3N VBN VDD VSS jwl_cml_unit
xu4 T3P T3N BP BN VBN VDD VSS jwl_cml_unit
xd1 BP BN DP DN VBN VDD VSS jwl_cml_unit

* d0 and t1 to t3 carry the quadrature stage's input pairs with their tails off.
* Only d0 and t3 must match, because they drive buf and u4; a load without current
* keeps the dummies out of triode at ss_cold and saves 3 mA.
xl0 D0P D0N D0N D0P L0P L0N VSS VDD VSS jwl_qs
xl1 T1P T1N T1N T1P L1P L1N VSS VDD VSS jwl_qs
xl2 T2P T2N T2N T2P L2P L2N VSS VDD VSS jwl_qs
xl3 T3P T3N T3N T3P L3P L3N VSS VDD VSS jwl_qs

* tap wiring, estimated for a 12 um unit pitch
xcw0p D0P VSS cparasitic c=4f
xcw0n D0N VSS cparasitic c=4f
xcwap AP VSS cparasitic c=4f
xcwan AN VSS cparasitic c=4f
xcw1p T1P VSS cparasitic c=4f
xcw1n T1N VSS cparasitic c=4f
xcw2p T2P VSS cparasitic c=4f
xcw2n T2N VSS cparasitic c=4f
xcw3p T3P VSS cparasitic c=4f
xcw3n T3N VSS cparasitic c=4f
xcwbp BP VSS cparasitic c=4f
xcwbn BN VSS cparasitic c=4f
.ends jwl_line
