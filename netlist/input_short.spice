.subckt input_short VINP VINN INP INN VCM SHORT VDD VSS

* SHORT BUFFERING
xm_inv1_n SHORT_B SHORT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm_inv1_p SHORT_B SHORT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm_inv2_n SHORT_D SHORT_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the series PMOS gates
xm_inv2_p SHORT_D SHORT_B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
cw_short_b SHORT_B VSS 3f
cw_short_d SHORT_D VSS 3f

* SERIES GATES
* Each PMOS well is tied to its input side. At 1.2 V the body effect would otherwise double R_on at 0.6 V.
xm_series_pn VINP SHORT_B INP VSS sg13_lv_nmos w=64u l=0.13u ng=16 $ carries the low end of the VCM range
xm_series_pp VINP SHORT_D INP VINP sg13_lv_pmos w=128u l=0.13u ng=32 $ carries the high end, 45 ohm worst at tt
xm_series_nn VINN SHORT_B INN VSS sg13_lv_nmos w=64u l=0.13u ng=16 $ same as xm_series_pn
xm_series_np VINN SHORT_D INN VINN sg13_lv_pmos w=128u l=0.13u ng=32 $ same as xm_series_pp

* SHUNT GATES
xm_shunt_pn INP SHORT_D VCM VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ under 1 kohm, small to spare INP
xm_shunt_pp INP SHORT_B VCM VCM sg13_lv_pmos w=8u l=0.13u ng=2 $ well on VCM, which takes no DC
xm_shunt_nn INN SHORT_D VCM VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ same as xm_shunt_pn
xm_shunt_np INN SHORT_B VCM VCM sg13_lv_pmos w=8u l=0.13u ng=2 $ same as xm_shunt_pp

.ends input_short
