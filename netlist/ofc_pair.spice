.subckt ofc_pair FP FN SP SN NBG VDD VSS

* PAIR
xmp SP FP tail VSS sg13_lv_nmos w=12u l=1u ng=3 $ 8 uA/um, gm/ID 9, beta near 0.5 with range for a 30 mV offset
xmn SN FN tail VSS sg13_lv_nmos w=12u l=1u ng=3 $ matched to xmp
xtail tail NBG VSS VSS sg13_lv_nmos w=20u l=1u ng=5 $ 5 NBG fingers, 100 uA

* COMMON-MODE RETURN
* PMOS sources hand the tail current back to x1's outputs so its CMFB only absorbs mismatch.
xbr pr NBG VSS VSS sg13_lv_nmos w=4u l=1u $ one tail finger, 20 uA
xpr pr pr VDD VDD sg13_lv_pmos w=8u l=0.8u ng=2 $ mirror diode, as in the gain cell loads
xpp SP pr VDD VDD sg13_lv_pmos w=20u l=0.8u ng=5 $ 2.5x diode, 50 uA
xpn SN pr VDD VDD sg13_lv_pmos w=20u l=0.8u ng=5 $ 2.5x diode, 50 uA
.ends ofc_pair
