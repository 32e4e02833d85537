.subckt comparator VIP VIN HALF CLKC CMPO VDD VSS

* INPUT PREFILTER
* The trim DAC's half-step current enters the VIN arm at HALF, so the threshold sits at
* I_HALF times xrhn above zero (1.35 mV at tt).
xrhp VIP TP VSS rppd w=0.5u l=12u $ as xrhn, for a symmetric arm
xrfp TP FIP VSS rppd w=0.5u l=117u $ 66 kohm an arm in all, 310 kHz corner with xcf1 and xcf2
xrhn VIN HALF VSS rppd w=0.5u l=12u $ 6.2 kohm, half a step with 0.22 uA
xrfn HALF FIN VSS rppd w=0.5u l=117u $ as xrfp
xcf1 FIP FIN cap_cmim w=36u l=36u $ 1.95 pF, half of the 3.9 pF, also soaks differential kickback
xcf2 FIN FIP cap_cmim w=36u l=36u $ the other half turned over, so both inputs see a bottom plate

* CLOCK BUFFER
xckn1 CK1 CLKC VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small first stage, sharpens the bridge edge
xckp1 CK1 CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
xckn2 CK2 CK1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small, restores polarity
xckp2 CK2 CK1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
xckn3 CKB CK2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ drives the tail and four reset gates
xckp3 CKB CK2 VDD VDD sg13_lv_pmos w=3u l=0.13u $ twice the NMOS

* STRONGARM CORE
* CKB is low while CLKC is high, so the PMOS tail evaluates and the NMOS resets release.
xtail TS CKB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ switch, about 200 uA peak
xinp DA FIP TS VDD sg13_lv_pmos w=16u l=0.5u ng=8 $ WL 8 um2, 0.8 mV sigma a device
xinn DB FIN TS VDD sg13_lv_pmos w=16u l=0.5u ng=8 $ as xinp
xlpa LA LB DA VDD sg13_lv_pmos w=2u l=0.3u $ long for matching
xlpb LB LA DB VDD sg13_lv_pmos w=2u l=0.3u $ as xlpa
xlna LA LB VSS VSS sg13_lv_nmos w=1u l=0.5u $ long for matching, 1.5 ns regeneration
xlnb LB LA VSS VSS sg13_lv_nmos w=1u l=0.5u $ as xlna
xrda DA CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ resets within 2 ns
xrdb DB CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as xrda
xrla LA CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as xrda
xrlb LB CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as xrda

* SR LATCH
* LB wins when VIP > VIN. Both latch nodes sit low in reset, so SB and RB are high and the NAND pair holds.
xsbn SB LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ light, equal loads on LA and LB
xsbp SB LB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
xrbn RB LA VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as xsbn
xrbp RB LA VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as xsbp
xq1p Q SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND of SB and QB, minimum
xq2p Q QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum
xq1n Q SB NQ VSS sg13_lv_nmos w=0.6u l=0.13u $ stacked, so as wide as the PMOS
xq2n NQ QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stacked
xqb1p QB RB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND of RB and Q, minimum
xqb2p QB Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum
xqb1n QB RB NQB VSS sg13_lv_nmos w=0.6u l=0.13u $ stacked
xqb2n NQB Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stacked

* OUTPUT DRIVER
xon CMPO QB VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the bridge and the wire
xop CMPO QB VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS

* IDLE RESET
* Clears the latch (CMPO low) once CLKC has stayed low for several low phases of the search, so
* the latch rests in one state in normal mode and after power-up. These devices stay last in the
* block, because the kit draws mismatch in netlist order and devices ahead of the StrongARM would
* give every seed's comparator new draws.
xidp IL CK1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ precharges IL within a nanosecond of CLKC rising
xidn IL VDD VSS VSS sg13_lv_nmos w=0.15u l=20u $ weak sink, discharges IL over a few hundred ns of idle
xidc VSS IL VSS VSS sg13_lv_nmos w=8u l=4u $ gate capacitor, in inversion while IL is above the trip point
xirn RST IL VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, squares the ramp on IL
xirp RST IL VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
xrst Q RST VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ overcomes xq2p, so Q falls and QB rises

.ends comparator
