* jwl_c2c
.subckt jwl_c2c INP INN OUT VDD VSS

* bias reference, about 21 uA at tt
* the resistor always feeds the diode, so there is no zero-current state and nothing to start
xrb1 VDD RB1 VSS rppd w=0.5u l=22u b=0
xrb2 RB1 RB2 VSS rppd w=0.5u l=22u b=0
xrb3 RB2 NB VSS rppd w=0.5u l=22u b=0
xmb NB NB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preamp
* tail is four times the reference, about 85 uA
xmt1 S1 NB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* wide pair with l=0.3u keeps the input offset down and stays fast enough at 1.1 GHz
xm1 A INP S1 VSS sg13_lv_nmos w=12u l=0.3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xm2 B INN S1 VSS sg13_lv_nmos w=12u l=0.3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
* about 7 kohm drops the common mode by about 0.3 V, so the next pair keeps its drain headroom at ss_cold
xrl1 VDD A VSS rppd w=0.5u l=14u b=0
xrl2 VDD B VSS rppd w=0.5u l=14u b=0

* symmetric ota
* tail is twice the reference, about 43 uA
xmt2 S2 NB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* the preamp output is crossed here so that OUT follows INP
xm3 X B S2 VSS sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm4 Y A S2 VSS sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* unit mirrors, l=0.25u for matching
xmp3 X X VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp4 Y Y VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp5 Z X VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp6 W Y VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn6 W W VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn7 Z W VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* inverters
* Z is a current-driven node and balances at equal push and pull currents, not at a voltage,
* so the inverter threshold adds no systematic offset. The p/n ratio of 2.45 balances
* the duty cycle of the slewing Z edge between ss_cold and ss_hot.
xm5n Z1 Z VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
xm5p Z1 Z VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
* output stage sized for one flip-flop clock pin and 20 fF
xm6n OUT Z1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm6p OUT Z1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* wiring
xcw1 A VSS cparasitic c=2f
xcw2 B VSS cparasitic c=2f
xcw3 Z VSS cparasitic c=1f
xcw4 OUT VSS cparasitic c=3f
.ends jwl_c2c
