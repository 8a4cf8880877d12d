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

* d0, t1 to t3 carry the same interpolator-input load as a and b: two
* 17-finger pairs, biased so that their miller capacitance matches the active ones
xl0 D0P D0N D0P D0N L0P L0N VBN VDD VSS jwl_pi17
xl1 T1P T1N T1P T1N L1P L1N VBN VDD VSS jwl_pi17
xl2 T2P T2N T2P T2N L2P L2N VBN VDD VSS jwl_pi17
xl3 T3P T3N T3P T3N L3P L3N VBN VDD VSS jwl_pi17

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
