.subckt trim_dac D4 D3 D2 D1 D0 XP XN HALF NBI NCI VDD VSS

* BIT BUFFERS
xbn4n DN4 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum size, gate of the XN switch
xbn4p DN4 D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for even edges
xbp4n DP4 DN4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum size, gate of the XP switch
xbp4p DP4 DN4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
xbn3n DN3 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbn3p DN3 D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbp3n DP3 DN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbp3p DP3 DN3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbn2n DN2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbn2p DN2 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbp2n DP2 DN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbp2p DP2 DN2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbn1n DN1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbn1p DN1 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbp1n DP1 DN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbp1p DP1 DN1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbn0n DN0 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbn0p DN0 D0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbp0n DP0 DN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbp0p DP0 DN0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* NBI COPY AND TURNAROUND
* Four NBI-sized devices in series act as one of four times the length. The copy keeps
* the diode's width, so the narrow-width shift cancels and IREF/4 holds over corners.
xcopy1 NCOPY NBI NK1 VSS sg13_lv_nmos w=2u l=1u $ NBI geometry, 2.3 uA through the stack
xcopy2 NK1 NBI NK2 VSS sg13_lv_nmos w=2u l=1u $ NBI geometry
xcopy3 NK2 NBI NK3 VSS sg13_lv_nmos w=2u l=1u $ NBI geometry
xcopy4 NK3 NBI VSS VSS sg13_lv_nmos w=2u l=1u $ NBI geometry
xcopyc PTURN NCI NCOPY VSS sg13_lv_nmos w=2u l=0.5u $ NCI cascode, same w
xturn PTURN PTURN VDD VDD sg13_lv_pmos w=2u l=2u $ long for mirror accuracy
xtref NBL PTURN VDD VDD sg13_lv_pmos w=2.69u l=2u $ 3.1 uA, four units of 0.78 uA for a 2.7 mV step
xtcas NCL PTURN VDD VDD sg13_lv_pmos w=0.675u l=2u $ a unit's current for the cascode bias

* SUM-CURRENT RETURN
* The units sink a fixed 31 units from XP and XN together at every code. Each side gets half
* of it back here, so no common-mode current flows in R_T and x3's CMFB does not carry it.
xret_p XP PTURN VDD VDD sg13_lv_pmos w=10.42u l=2u ng=4 $ 15.5 units, 3.875 times the reference branch
xret_n XN PTURN VDD VDD sg13_lv_pmos w=10.42u l=2u ng=4 $ matched to xret_p

* HALF-STEP CURRENT
* Sets the comparator's threshold half a step above zero through its own rppd, so the search
* ends on the code nearest zero. Four in series give 0.29 of a unit (the narrow devices run
* about 14 % above a quarter), 0.22 uA into the comparator's tap at the output level.
xhalf1 NH1 PTURN VDD VDD sg13_lv_pmos w=0.675u l=2u $ xtcas geometry
xhalf2 NH2 PTURN NH1 VDD sg13_lv_pmos w=0.675u l=2u
xhalf3 NH3 PTURN NH2 VDD sg13_lv_pmos w=0.675u l=2u
xhalf4 HALF PTURN NH3 VDD sg13_lv_pmos w=0.675u l=2u
cw_nh NH3 VSS 2f

* UNIT BIAS
xcasd NCL NCL VSS VSS sg13_lv_nmos w=0.5u l=16u $ long diode, leaves 0.2 V across each unit source
xrefb0 NREF NBL VSS VSS sg13_lv_nmos w=0.5u l=8u $ replica of a unit source
xrefc0 NBL NCL NREF VSS sg13_lv_nmos w=0.5u l=0.5u $ replica of a unit cascode
xrefb1 NREF NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xrefc1 NBL NCL NREF VSS sg13_lv_nmos w=0.5u l=0.5u
xrefb2 NREF NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xrefc2 NBL NCL NREF VSS sg13_lv_nmos w=0.5u l=0.5u
xrefb3 NREF NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xrefc3 NBL NCL NREF VSS sg13_lv_nmos w=0.5u l=0.5u
cw_nbl NBL VSS 5f
cw_ncl NCL VSS 5f
cw_nref NREF VSS 3f

* UNIT CELLS
* bit 4, 16 units
xub4_0 NU4_0 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u $ 0.78 uA, WL 4 um2 for matching
xuc4_0 NS4 NCL NU4_0 VSS sg13_lv_nmos w=0.5u l=0.5u $ cascode for output impedance
xub4_1 NU4_1 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_1 NS4 NCL NU4_1 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_2 NU4_2 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_2 NS4 NCL NU4_2 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_3 NU4_3 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_3 NS4 NCL NU4_3 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_4 NU4_4 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_4 NS4 NCL NU4_4 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_5 NU4_5 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_5 NS4 NCL NU4_5 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_6 NU4_6 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_6 NS4 NCL NU4_6 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_7 NU4_7 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_7 NS4 NCL NU4_7 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_8 NU4_8 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_8 NS4 NCL NU4_8 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_9 NU4_9 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_9 NS4 NCL NU4_9 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_10 NU4_10 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_10 NS4 NCL NU4_10 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_11 NU4_11 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_11 NS4 NCL NU4_11 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_12 NU4_12 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_12 NS4 NCL NU4_12 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_13 NU4_13 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_13 NS4 NCL NU4_13 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_14 NU4_14 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_14 NS4 NCL NU4_14 VSS sg13_lv_nmos w=0.5u l=0.5u
xub4_15 NU4_15 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc4_15 NS4 NCL NU4_15 VSS sg13_lv_nmos w=0.5u l=0.5u
xsp4 XP DP4 NS4 VSS sg13_lv_nmos w=2u l=0.13u $ wide so 12.5 uA stays in triode
xsn4 XN DN4 NS4 VSS sg13_lv_nmos w=2u l=0.13u $ as the XP switch
cw_ns4 NS4 VSS 6f

* bit 3, 8 units
xub3_0 NU3_0 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc3_0 NS3 NCL NU3_0 VSS sg13_lv_nmos w=0.5u l=0.5u
xub3_1 NU3_1 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc3_1 NS3 NCL NU3_1 VSS sg13_lv_nmos w=0.5u l=0.5u
xub3_2 NU3_2 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc3_2 NS3 NCL NU3_2 VSS sg13_lv_nmos w=0.5u l=0.5u
xub3_3 NU3_3 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc3_3 NS3 NCL NU3_3 VSS sg13_lv_nmos w=0.5u l=0.5u
xub3_4 NU3_4 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc3_4 NS3 NCL NU3_4 VSS sg13_lv_nmos w=0.5u l=0.5u
xub3_5 NU3_5 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc3_5 NS3 NCL NU3_5 VSS sg13_lv_nmos w=0.5u l=0.5u
xub3_6 NU3_6 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc3_6 NS3 NCL NU3_6 VSS sg13_lv_nmos w=0.5u l=0.5u
xub3_7 NU3_7 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc3_7 NS3 NCL NU3_7 VSS sg13_lv_nmos w=0.5u l=0.5u
xsp3 XP DP3 NS3 VSS sg13_lv_nmos w=1u l=0.13u $ 6.2 uA in triode
xsn3 XN DN3 NS3 VSS sg13_lv_nmos w=1u l=0.13u $ as the XP switch
cw_ns3 NS3 VSS 4f

* bit 2, 4 units
xub2_0 NU2_0 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc2_0 NS2 NCL NU2_0 VSS sg13_lv_nmos w=0.5u l=0.5u
xub2_1 NU2_1 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc2_1 NS2 NCL NU2_1 VSS sg13_lv_nmos w=0.5u l=0.5u
xub2_2 NU2_2 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc2_2 NS2 NCL NU2_2 VSS sg13_lv_nmos w=0.5u l=0.5u
xub2_3 NU2_3 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc2_3 NS2 NCL NU2_3 VSS sg13_lv_nmos w=0.5u l=0.5u
xsp2 XP DP2 NS2 VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, under 3.2 uA
xsn2 XN DN2 NS2 VSS sg13_lv_nmos w=0.5u l=0.13u $ as the XP switch
cw_ns2 NS2 VSS 3f

* bit 1, 2 units
xub1_0 NU1_0 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc1_0 NS1 NCL NU1_0 VSS sg13_lv_nmos w=0.5u l=0.5u
xub1_1 NU1_1 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc1_1 NS1 NCL NU1_1 VSS sg13_lv_nmos w=0.5u l=0.5u
xsp1 XP DP1 NS1 VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, under 3.2 uA
xsn1 XN DN1 NS1 VSS sg13_lv_nmos w=0.5u l=0.13u $ as the XP switch
cw_ns1 NS1 VSS 2f

* bit 0, 1 unit
xub0_0 NU0_0 NBL VSS VSS sg13_lv_nmos w=0.5u l=8u
xuc0_0 NS0 NCL NU0_0 VSS sg13_lv_nmos w=0.5u l=0.5u
xsp0 XP DP0 NS0 VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, under 3.2 uA
xsn0 XN DN0 NS0 VSS sg13_lv_nmos w=0.5u l=0.13u $ as the XP switch
cw_ns0 NS0 VSS 2f

.ends trim_dac
