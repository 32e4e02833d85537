.subckt ofc_lpf OP ON XP XN FP FN FAST VDD VSS

* FAST BUFFER
xi1n fastb FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi1p fastb FAST VDD VDD sg13_lv_pmos w=1u l=0.13u
xi2n fastd fastb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi2p fastd fastb VDD VDD sg13_lv_pmos w=1u l=0.13u

* TRIM RESISTORS
xrtp OP XP VSS rppd w=1u l=8.5u $ 2.24 kohm, 1.4 mV per DAC step
xrtn ON XN VSS rppd w=1u l=8.5u $ matched to xrtp

* P ARM
xrp1 XP ap1 VSS rhigh w=0.5u l=54u $ 0.18 Mohm, tenth of the arm
xrp2 ap1 ap2 VSS rhigh w=0.5u l=54u
xrp3 ap2 ap3 VSS rhigh w=0.5u l=54u
xrp4 ap3 ap4 VSS rhigh w=0.5u l=54u
xrp5 ap4 ap5 VSS rhigh w=0.5u l=54u
xrp6 ap5 ap6 VSS rhigh w=0.5u l=54u
xrp7 ap6 ap7 VSS rhigh w=0.5u l=54u
xrp8 ap7 ap8 VSS rhigh w=0.5u l=54u
xrp9 ap8 ap9 VSS rhigh w=0.5u l=54u
xrp10 ap9 FP VSS rhigh w=0.5u l=54u

* N ARM
xrn1 XN an1 VSS rhigh w=0.5u l=54u $ matched to P arm
xrn2 an1 an2 VSS rhigh w=0.5u l=54u
xrn3 an2 an3 VSS rhigh w=0.5u l=54u
xrn4 an3 an4 VSS rhigh w=0.5u l=54u
xrn5 an4 an5 VSS rhigh w=0.5u l=54u
xrn6 an5 an6 VSS rhigh w=0.5u l=54u
xrn7 an6 an7 VSS rhigh w=0.5u l=54u
xrn8 an7 an8 VSS rhigh w=0.5u l=54u
xrn9 an8 an9 VSS rhigh w=0.5u l=54u
xrn10 an9 FN VSS rhigh w=0.5u l=54u

* FAST BYPASS
* The switches short nine tenths of each arm, so the loop settles ten times faster while no DC flows.
xbpn XP fastd ap9 VSS sg13_lv_nmos w=1u l=0.13u $ TG near VCM, leakage only
xbpp XP fastb ap9 VDD sg13_lv_pmos w=2u l=0.13u
xbnn XN fastd an9 VSS sg13_lv_nmos w=1u l=0.13u
xbnp XN fastb an9 VDD sg13_lv_pmos w=2u l=0.13u

* LOOP CAPACITOR
xcf FP FN cap_cmim w=145u l=145u $ 32 pF, 2 R_LP C_F of 115 us
.ends ofc_lpf
