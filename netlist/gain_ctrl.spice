.subckt gain_ctrl VCTL VQS VQC VCM NBG NBI VDD VSS

* TAIL REPLICA
xmr mrd VCM tail VSS sg13_lv_nmos w=5.4u l=0.13u $ input pair density, 24 uA
xmrc VDD VQS mrd VSS sg13_lv_nmos w=8.32u l=0.4u $ quad density, holds xmr's drain at the cells' pair drain level
xsink tail NBG VSS VSS sg13_lv_nmos w=4.8u l=1u $ 24 uA for the pair replica
xsinkq node NBG VSS VSS sg13_lv_nmos w=6.68u l=1u $ takes the replica quads' 33.4 uA, so the level resistor carries IREF alone
xrm node tail VSS rppd w=1u l=28.6u $ 7.5 kohm, pair drain level

* DRAIN LEVEL SHARE FROM IREF
xnx px NBI VSS VSS sg13_lv_nmos w=5.6u l=1u $ 28 uA
xpx px px VDD VDD sg13_lv_pmos w=10u l=0.5u $ mirror diode
xpxo node px VDD VDD sg13_lv_pmos w=10u l=0.5u $ 28 uA into the level resistor
xnxs tail NBI VSS VSS sg13_lv_nmos w=5.6u l=1u $ takes the 28 uA back out below the resistor

* REPLICA QUAD
* Equal currents into widths 14.4u and 16.6u set the quads' split at minimum gain.
xqa VQS VQS node VSS sg13_lv_nmos w=11.52u l=0.4u ng=2 $ straight replica, quad density at max gain
xqb VQC VQC node VSS sg13_lv_nmos w=13.28u l=0.4u ng=2 $ cross replica, width ratio 1.15

* FIXED STRAIGHT CURRENT
xnf pfix NBG VSS VSS sg13_lv_nmos w=3.34u l=1u $ 16.7 uA
xpfd pfix pfix VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ mirror diode
xpfa VQS pfix VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ 1:1 copy into straight replica

* STEERING PAIR
* Degeneration spreads the gain control over about 0.3 V of VCTL below VCM + 0.1 V, which
* stays below VDD at 1.08 V.
xsc da VCTL sc VSS sg13_lv_nmos w=16u l=0.5u ng=4 $ steers to cross replica as VCTL rises, four times xsr to start 60 mV earlier
xsr db VCM sr VSS sg13_lv_nmos w=4u l=0.5u $ reference side, a quarter of xsc
xrdc sc st VSS rppd w=2u l=10u $ 1.35 kohm, steering complete about 0.1 V above VCM
xrdr sr st VSS rppd w=2u l=10u $ matched to xrdc
xst st NBG VSS VSS sg13_lv_nmos w=3.34u l=1u $ 16.7 uA, same as fixed current

* STEERING MIRRORS
* Each diode keeps a small bleed, so neither side of the mirror is left without current at
* either end of VCTL and Newton's method converges.
xbla da NBG VSS VSS sg13_lv_nmos w=0.5u l=30u $ 0.08 uA, 1/240 of an NBG unit
xblb db NBG VSS VSS sg13_lv_nmos w=0.5u l=30u $ as xbla
xpda da da VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ mirror diode
xpdb db db VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ mirror diode
xpma VQC da VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ 1:1 into cross replica
xpmb VQS db VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ 1:1 into straight replica

* DECOUPLING
xcqs VQS VSS cap_cmim w=25u l=25u $ 0.94 pF, holds the quad gates quiet
xcqc VQC VSS cap_cmim w=25u l=25u $ 0.94 pF
.ends gain_ctrl
