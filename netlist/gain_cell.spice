.subckt gain_cell INP INN OUTP OUTN VQS VQC VCM NBG VDD VSS

* INPUT PAIR
* Four separate units a side, because the kit draws its length error once an instance.
xm1p_a dp INP tail VSS sg13_lv_nmos w=8.25u l=0.13u $ 4.5 uA/um, low VGS for the loads' room at ss_hot
xm1p_b dp INP tail VSS sg13_lv_nmos w=8.25u l=0.13u
xm1p_c dp INP tail VSS sg13_lv_nmos w=8.25u l=0.13u
xm1p_d dp INP tail VSS sg13_lv_nmos w=8.25u l=0.13u
xm1n_a dn INN tail VSS sg13_lv_nmos w=8.25u l=0.13u $ matched to xm1p_a
xm1n_b dn INN tail VSS sg13_lv_nmos w=8.25u l=0.13u
xm1n_c dn INN tail VSS sg13_lv_nmos w=8.25u l=0.13u
xm1n_d dn INN tail VSS sg13_lv_nmos w=8.25u l=0.13u
xtail tail NBG VSS VSS sg13_lv_nmos w=64u l=1u ng=16 $ 16 NBG fingers, 300 uA

* QUAD
* The straight device of the INP side drives OUTN so that the cell is non-inverting.
xqs1 OUTN VQS dp VSS sg13_lv_nmos w=51.2u l=0.4u ng=8 $ 2.9 uA/um at max gain, W/L for its VDSAT at ff_hot, short for a small drain
xqc1 OUTP VQC dp VSS sg13_lv_nmos w=51.2u l=0.4u ng=8 $ same as straight
xqs2 OUTP VQS dn VSS sg13_lv_nmos w=51.2u l=0.4u ng=8 $ same as straight
xqc2 OUTN VQC dn VSS sg13_lv_nmos w=51.2u l=0.4u ng=8 $ same as straight

* FIXED LOADS
xbf pf NBG VSS VSS sg13_lv_nmos w=4u l=1u $ one tail finger
xpf pf pf VDD VDD sg13_lv_pmos w=4.5u l=0.3u $ one load finger
xlfp OUTP pf VDD VDD sg13_lv_pmos w=22.5u l=0.3u ng=5 $ 3.3 uA/um, short for a small drain
xlfn OUTN pf VDD VDD sg13_lv_pmos w=22.5u l=0.3u ng=5 $ matched to xlfp

* CONTROLLED LOADS
xlcp OUTP pb VDD VDD sg13_lv_pmos w=22.5u l=0.3u ng=5 $ same fingers as the fixed loads
xlcn OUTN pb VDD VDD sg13_lv_pmos w=22.5u l=0.3u ng=5 $ matched to xlcp

* SENSE RESISTORS
* A third of each arm is rsil, whose resistance rises with temperature as gm1 falls.
xrsp OUTP sp VSS rppd w=1u l=18u $ 4.7 kohm
xrsp_a sp sp1 VSS rsil w=0.5u l=55u $ 0.77 kohm a segment
xrsp_b sp1 sp2 VSS rsil w=0.5u l=55u
xrsp_c sp2 sp3 VSS rsil w=0.5u l=55u
xrsp_d sp3 sense VSS rsil w=0.5u l=55u
xrsn OUTN sn VSS rppd w=1u l=18u $ matched to xrsp
xrsn_a sn sn1 VSS rsil w=0.5u l=55u
xrsn_b sn1 sn2 VSS rsil w=0.5u l=55u
xrsn_c sn2 sn3 VSS rsil w=0.5u l=55u
xrsn_d sn3 sense VSS rsil w=0.5u l=55u

* CMFB AMPLIFIER
* The pair has no tail, because at 1.08 V a tail node leaves it no drain room under pb. Its
* current follows VCM less the threshold, a few microamperes at every corner.
xcs pd sense VSS VSS sg13_lv_nmos w=1u l=20u $ long for matching
xcr pb VCM VSS VSS sg13_lv_nmos w=1u l=20u $ matched to xcs
xpd pd pd VDD VDD sg13_lv_pmos w=8u l=2u ng=2 $ mirror diode, low VSG for the pair's drain room at ss_hot
xpm pb pd VDD VDD sg13_lv_pmos w=8u l=2u ng=2 $ mirror output, drives the controlled loads
xcpb pb sense cap_cmim w=18u l=18u $ 0.49 pF Miller capacitor, the sense resistors null its zero

.ends gain_cell
