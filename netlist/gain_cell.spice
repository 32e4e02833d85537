.subckt gain_cell INP INN OUTP OUTN VQS VQC VCM NBG VDD VSS

* INPUT PAIR
* Four separate units a side, because the kit draws its length error once an instance.
xm1p_a dp INP tail VSS sg13_lv_nmos w=4.5u l=0.13u $ 6.7 uA/um, gm/ID 14, short for a high threshold
xm1p_b dp INP tail VSS sg13_lv_nmos w=4.5u l=0.13u
xm1p_c dp INP tail VSS sg13_lv_nmos w=4.5u l=0.13u
xm1p_d dp INP tail VSS sg13_lv_nmos w=4.5u l=0.13u
xm1n_a dn INN tail VSS sg13_lv_nmos w=4.5u l=0.13u $ matched to xm1p_a
xm1n_b dn INN tail VSS sg13_lv_nmos w=4.5u l=0.13u
xm1n_c dn INN tail VSS sg13_lv_nmos w=4.5u l=0.13u
xm1n_d dn INN tail VSS sg13_lv_nmos w=4.5u l=0.13u
xtail tail NBG VSS VSS sg13_lv_nmos w=52u l=1u ng=13 $ 13 NBG fingers, 240 uA at low VDS

* QUAD
* The straight device of the INP side drives OUTN so that the cell is non-inverting.
xqs1 OUTN VQS dp VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ 1.9 uA/um at max gain, gm/ID 16 hot, 32 um2
xqc1 OUTP VQC dp VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ same as straight
xqs2 OUTP VQS dn VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ same as straight
xqc2 OUTN VQC dn VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ same as straight

* FIXED LOADS
xbf pf NBG VSS VSS sg13_lv_nmos w=4u l=1u $ one tail finger, 1/13 of the tail
xpf pf pf VDD VDD sg13_lv_pmos w=24u l=0.8u ng=3 $ 0.8 uA/um diode
xlfp OUTP pf VDD VDD sg13_lv_pmos w=48u l=0.8u ng=6 $ 2x diode, 2/13 of the tail
xlfn OUTN pf VDD VDD sg13_lv_pmos w=48u l=0.8u ng=6 $ 2x diode, 2/13 of the tail

* CONTROLLED LOADS
xlcp OUTP pb VDD VDD sg13_lv_pmos w=96u l=0.8u ng=12 $ 4x CMFB diode, 85 uA, most of the load
xlcn OUTN pb VDD VDD sg13_lv_pmos w=96u l=0.8u ng=12 $ 4x CMFB diode, 85 uA, most of the load

* COMMON-MODE SENSE
xrsp OUTP sense VSS rppd w=1u l=60u $ 15.5 kohm, sets Ro with the loads
xrsn OUTN sense VSS rppd w=1u l=60u $ matched to xrsp

* CMFB AMPLIFIER
xcs pd sense ctail VSS sg13_lv_nmos w=2u l=2u $ 20 uA in strong inversion, low gm for the CM loop margin
xcr pb VCM ctail VSS sg13_lv_nmos w=2u l=2u $ matched to xcs
xct ctail NBG VSS VSS sg13_lv_nmos w=8u l=1u ng=2 $ two NBG units, 40 uA
xpd pd pd VDD VDD sg13_lv_pmos w=24u l=0.8u ng=3 $ dummy diode for drain symmetry
xcpb pb VDD cap_cmim w=11u l=11u $ 0.2 pF, common-mode loop compensation
xpb pb pb VDD VDD sg13_lv_pmos w=24u l=0.8u ng=3 $ 20 uA diode

.ends gain_cell
