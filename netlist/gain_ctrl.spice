.subckt gain_ctrl VCTL VQS VQC VCM NBG NBI VDD VSS

* TAIL REPLICA
xmr VDD VCM tail VSS sg13_lv_nmos w=0.72u l=0.13u $ input pair density, 4.8 uA
xsink tail NBG VSS VSS sg13_lv_nmos w=4.3u l=1u $ 4.8 uA plus both replica diodes
xrm node tail VSS rppd w=1u l=16u $ 4.3 kohm, pair drain level

* DRAIN LEVEL SHARE FROM IREF
xnx px NBI VSS VSS sg13_lv_nmos w=5.6u l=1u $ 28 uA
xpx px px VDD VDD sg13_lv_pmos w=10u l=0.5u $ mirror diode
xpxo node px VDD VDD sg13_lv_pmos w=10u l=0.5u $ 28 uA into the level resistor
xnxs tail NBI VSS VSS sg13_lv_nmos w=5.6u l=1u $ takes the 23 uA back out below the resistor

* REPLICA QUAD
* Equal currents into widths 1.3u and 1.5u give the quad's 0.535/0.465 density split at minimum gain.
xqa VQS VQS node VSS sg13_lv_nmos w=8.7u l=0.5u $ straight replica, 1/10 scale at max gain
xqb VQC VQC node VSS sg13_lv_nmos w=10u l=0.5u $ cross replica, width ratio 15/13

* FIXED STRAIGHT CURRENT
xnf pfix NBG VSS VSS sg13_lv_nmos w=1.67u l=1u $ 8.35 uA
xpfd pfix pfix VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ mirror diode
xpfa VQS pfix VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ 1:1 copy into straight replica
xpff VQC pfix VDD VDD sg13_lv_pmos w=0.3u l=6u $ floor current, so VQC is driven at maximum gain

* STEERING PAIR
* Degeneration spreads the gain control over about half a volt of VCTL around VCM.
xsc da VCTL sc VSS sg13_lv_nmos w=2u l=0.5u $ steers to cross replica as VCTL rises
xsr db VCM sr VSS sg13_lv_nmos w=2u l=0.5u $ matched to xsc
xrdc sc st VSS rppd w=1u l=28u $ 7.5 kohm degeneration
xrdr sr st VSS rppd w=1u l=28u $ matched to xrdc
xst st NBG VSS VSS sg13_lv_nmos w=1.67u l=1u $ 8.35 uA, same as fixed current

* STEERING MIRRORS
xpda da da VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ mirror diode
xpdb db db VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ mirror diode
xpma VQC da VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ 1:1 into cross replica
xpmb VQS db VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ 1:1 into straight replica

* DECOUPLING
xcqs VQS VSS cap_cmim w=25u l=25u $ 0.94 pF, holds the quad gates quiet
xcqc VQC VSS cap_cmim w=25u l=25u $ 0.94 pF
.ends gain_ctrl
