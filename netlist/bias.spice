.subckt bias IREF VCM NBG NBI NCI VDD VSS

* IREF INPUT
xmi_pin IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA, NBI unit density
xri_filter IREF NBI VSS rppd w=0.5u l=19u $ 10 kohm, no DC current
xci_nbi NBI VSS cap_cmim w=36u l=36u $ 2 pF, 8 MHz corner on the chip's bias noise

* CONSTANT-GM CORE
xmp_out NC PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 $ 20 uA, long for matching
xmp_ref PG PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 $ 20 uA, long for matching
xmn_unit NC NC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ 20 uA, gm/ID 10
xmn_wide PG NC SRC VSS sg13_lv_nmos w=16u l=1u ng=4 $ K = 4
xr_core SRC VSS VSS rppd w=1u l=18u $ 4.9 kohm, 20 uA, gm*R near 1
xc_pg PG VDD cap_cmim w=26u l=26u $ 1 pF

* NBG
* Half the cells' current comes from the core and half from IREF. The core alone swings
* from 0.58 to 1.55 times its typical current over the corners, which the short input pair's
* gm does not follow.
xmp_nbg NBG PG VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ 10 uA from the core
xmp_nbi NBG PI VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ 10 uA from IREF
xmn_nbg NBG NBG VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ NBG unit, 20 uA
xc_nbg NBG VSS cap_cmim w=36u l=36u $ 2 pF

* START-UP
* The weak pull-up holds the switch on until the sense device outruns it, so the
* injection from the IREF mirror stops as soon as the core has come up.
xms_pull SENSE VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 $ about 1 uA
xms_sense SENSE NC VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ 20 uA capacity, 20 times the pull-up
xms_switch PG SENSE KICK VSS sg13_lv_nmos w=1u l=0.5u ng=1
xms_kick KICK NBI VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA injection

* CASCODE GATE
xmc_sink PI NBI VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA copy of IREF
xmc_ref PI PI VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ 10 uA
xmc_src NCI PI VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ 10 uA
xmc_casc NCI NCI NX VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ replica of the users' cascode
xmc_floor NX NCI VSS VSS sg13_lv_nmos w=0.5u l=1.5u ng=1 $ triode, Vdsat + 55 mV or more below the cascodes
xc_nci NCI VSS cap_cmim w=26u l=26u $ 1 pF

* COMMON-MODE REFERENCE
* The tail drop adds a fixed IREF share to the core share. The core current falls by 40 %
* at ss_cold, and without the fixed share VCM would drop to 0.62 V there, too low for the buffer.
xmv_src VCM PG VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ 10 uA from the core
xmv_pair VCM VCM VS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 $ input pair replica, 4.5 uA/um
xmv_fixed VS PI VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ 10 uA from IREF
xrv_tail VS VSS VSS rppd w=0.5u l=30u $ 12.3 kohm, tail Vdsat + 60 mV at ss_hot
xc_vcm VCM VSS cap_cmim w=45u l=45u $ 3 pF

.ends bias
