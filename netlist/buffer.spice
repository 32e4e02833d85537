.subckt buffer INP INN OUTP OUTN NBI NCI VDD VSS

* FOLLOWERS
xm_follow_p VDD INP OUTP VSS sg13_lv_nmos w=80u l=0.25u ng=4 $ 2 uA/um, short for a small input capacitance on x3, 20 um fingers for a low threshold
xm_follow_n VDD INN OUTN VSS sg13_lv_nmos w=80u l=0.25u ng=4 $ matched to xm_follow_p

* SINK BIAS
* The sinks run at a tenth of the NBI density for a low VDSAT, so their gate comes from a
* diode of their own. NCI is left unused, because a cascode does not fit under the output level.
xm_copy PD NBI VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ NBI unit, 10 uA
xm_turn PD PD VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ long for mirror accuracy
xm_feed NS PD VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ 10 uA into the sink diode
xm_diode NS NS VSS VSS sg13_lv_nmos w=20u l=1u ng=4 $ 0.5 uA/um, the sinks' density and finger width

* SINKS
xm_sink_p OUTP NS VSS VSS sg13_lv_nmos w=320u l=1u ng=64 $ 16 diodes, 160 uA, at a low density for a small VDSAT under the negative peak
xm_sink_n OUTN NS VSS VSS sg13_lv_nmos w=320u l=1u ng=64 $ matched to xm_sink_p

.ends buffer
