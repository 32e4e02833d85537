.subckt gain_cell INP INN OUTP OUTN VQS VQC VCM NBG VDD VSS

* INPUT PAIR
xm1p dp INP tail VSS sg13_lv_nmos w=25u l=0.5u ng=5 $ 4.8 uA/um, gm/ID 14, 120 uA
xm1n dn INN tail VSS sg13_lv_nmos w=25u l=0.5u ng=5 $ matched to xm1p
xtail tail NBG VSS VSS sg13_lv_nmos w=52u l=1u ng=13 $ 13 NBG fingers, 240 uA at low VDS

* QUAD
* The straight device of the INP side drives OUTN so that the cell is non-inverting.
xqs1 OUTN VQS dp VSS sg13_lv_nmos w=10u l=0.5u ng=2 $ 11.5 uA/um at max gain, 5 um2
xqc1 OUTP VQC dp VSS sg13_lv_nmos w=10u l=0.5u ng=2 $ same as straight
xqs2 OUTP VQS dn VSS sg13_lv_nmos w=10u l=0.5u ng=2 $ same as straight
xqc2 OUTN VQC dn VSS sg13_lv_nmos w=10u l=0.5u ng=2 $ same as straight

* FIXED LOADS
xbf pf NBG VSS VSS sg13_lv_nmos w=2u l=1u $ half NBG unit, 10 uA
xpf pf pf VDD VDD sg13_lv_pmos w=2u l=0.35u $ 5 uA/um diode
xlfp OUTP pf VDD VDD sg13_lv_pmos w=18u l=0.35u ng=3 $ 9x diode, 86 uA
xlfn OUTN pf VDD VDD sg13_lv_pmos w=18u l=0.35u ng=3 $ 9x diode, 86 uA

* CONTROLLED LOADS
xlcp OUTP pb VDD VDD sg13_lv_pmos w=7u l=0.35u ng=2 $ 3.5x CMFB diode, 35 uA
xlcn OUTN pb VDD VDD sg13_lv_pmos w=7u l=0.35u ng=2 $ 3.5x CMFB diode, 35 uA

* COMMON-MODE SENSE
xrsp OUTP sense VSS rppd w=1u l=38u $ 10 kohm, sets Ro
xrsn OUTN sense VSS rppd w=1u l=38u $ matched to xrsp

* CMFB AMPLIFIER
xcs pd sense ctail VSS sg13_lv_nmos w=4u l=0.5u $ 2.5 uA/um, 10 uA
xcr pb VCM ctail VSS sg13_lv_nmos w=4u l=0.5u $ matched to xcs
xct ctail NBG VSS VSS sg13_lv_nmos w=4u l=1u $ NBG unit, 20 uA
xpd pd pd VDD VDD sg13_lv_pmos w=2u l=0.35u $ dummy diode for drain symmetry
xpb pb pb VDD VDD sg13_lv_pmos w=2u l=0.35u $ 10 uA diode

.ends gain_cell
