.subckt buffer INP INN OUTP OUTN NBI NCI VDD VSS

* FOLLOWERS
xm_follow_p VDD INP OUTP VSS sg13_lv_nmos w=40u l=0.5u ng=8 $ gm 3.1 mS at 270 uA, wide for a low VGS
xm_follow_n VDD INN OUTN VSS sg13_lv_nmos w=40u l=0.5u ng=8 $ gm 3.1 mS at 270 uA, wide for a low VGS

* SINKS
* NCI is left unused. A cascode does not fit under the 0.2 V output level at ss_cold.
xm_sink_p OUTP NBI VSS VSS sg13_lv_nmos w=50u l=1u ng=10 $ 25 NBI units, 250 uA
xm_sink_n OUTN NBI VSS VSS sg13_lv_nmos w=50u l=1u ng=10 $ 25 NBI units, 250 uA

.ends buffer
