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
* tail is three times the reference, about 64 uA, so that Z slews fast enough on 100 mV at ss_hot
xmt2 S2 NB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
* OUT follows INP through three inverters, so the preamp output is not crossed here
xm3 X A S2 VSS sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm4 Y B S2 VSS sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* unit mirrors, scaled with the tail, l=0.25u for matching
xmp3 X X VDD VDD sg13_lv_pmos w=3u l=0.25u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmp4 Y Y VDD VDD sg13_lv_pmos w=3u l=0.25u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmp5 Z X VDD VDD sg13_lv_pmos w=3u l=0.25u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmp6 W Y VDD VDD sg13_lv_pmos w=3u l=0.25u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* nmos mirror left at 1 um: its larger overdrive at the higher current halves the drift of
* the level Z swings about, to 7 mV from ss_cold to ss_hot (15 mV at 1.5 um)
xmn6 W W VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn7 Z W VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* inverters
* On a small input at ss_hot Z does not reach the rails, so the first inverter's threshold
* and its delay on a slow edge set the duty cycle. It is small and drives only the second
* inverter, which keeps the load on Z low and its own edge fast.
* p/n ratio of 3.3 puts its threshold on the level Z swings about at ss_hot
xm5n Z1 Z VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
xm5p Z1 Z VDD VDD sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
* second inverter, a fanout of about 2.4 into the output stage
xm7n Z2 Z1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
xm7p Z2 Z1 VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
* output stage sized for one flip-flop clock pin and 20 fF
xm6n OUT Z2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm6p OUT Z2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* wiring
xcw1 A VSS cparasitic c=2f
xcw2 B VSS cparasitic c=2f
xcw3 Z VSS cparasitic c=1f
xcw4 OUT VSS cparasitic c=3f
.ends jwl_c2c
