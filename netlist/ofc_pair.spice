.subckt ofc_pair FP FN SP SN NBG VDD VSS

* PAIR
xmp SP FP tail VSS sg13_lv_nmos w=48u l=0.5u ng=8 $ 0.6 uA/um, gm/ID 24 for beta 0.47
xmn SN FN tail VSS sg13_lv_nmos w=48u l=0.5u ng=8 $ matched to xmp
xtail tail NBG VSS VSS sg13_lv_nmos w=12u l=1u ng=3 $ 3 NBG fingers, 60 uA

* COMMON-MODE RETURN
* PMOS sources hand the tail current back to x1's outputs so its CMFB only absorbs mismatch.
xbr pr NBG VSS VSS sg13_lv_nmos w=2u l=1u $ 10 uA reference
xpr pr pr VDD VDD sg13_lv_pmos w=2u l=0.35u $ mirror diode, as in the gain cell loads
xpp SP pr VDD VDD sg13_lv_pmos w=6u l=0.35u ng=2 $ 3x diode, 30 uA
xpn SN pr VDD VDD sg13_lv_pmos w=6u l=0.35u ng=2 $ 3x diode, 30 uA
.ends ofc_pair
