.subckt ofc_pair FP FN SP SN NBG VDD VSS

* PAIR
* A split tail with a source resistor sets the loop gain near 300 and widens the linear
* range past a 30 mV input offset.
xmp SP FP srcp VSS sg13_lv_nmos w=6u l=0.5u ng=3 $ 10 uA/um, short for a small drain on x1
xmn SN FN srcn VSS sg13_lv_nmos w=6u l=0.5u ng=3 $ matched to xmp
xrdeg srcp srcn VSS rppd w=1u l=4.2u $ 1.2 kohm, for the swing that an input offset leaves at x3
xtailp srcp NBG VSS VSS sg13_lv_nmos w=12u l=1u ng=3 $ 3 NBG fingers, 60 uA
xtailn srcn NBG VSS VSS sg13_lv_nmos w=12u l=1u ng=3 $ matched to xtailp

* COMMON-MODE RETURN
* PMOS sources hand the tail current back to x1's outputs so its CMFB only absorbs mismatch.
xbr pr NBG VSS VSS sg13_lv_nmos w=4u l=1u $ one tail finger, 20 uA
xpr pr pr VDD VDD sg13_lv_pmos w=4.5u l=0.3u $ mirror diode at the sources' density
xpp SP pr VDD VDD sg13_lv_pmos w=13.5u l=0.3u ng=3 $ 3x diode, 60 uA at the gain cells' load density
xpn SN pr VDD VDD sg13_lv_pmos w=13.5u l=0.3u ng=3 $ as xpp
.ends ofc_pair
