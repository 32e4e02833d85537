* pisvga top level

.subckt pisvga VDD VSS IREF VINP VINN VCTL VOUTP VOUTN VCM SHORT FAST CLKC CMPO D4 D3 D2 D1 D0

* BIAS AND CONTROL
xbias IREF VCM NBG NBI NCI VDD VSS bias
xctl  VCTL VQS VQC VCM NBG NBI VDD VSS gain_ctrl

* SIGNAL PATH
xin   VINP VINN I1P I1N VCM SHORT VDD VSS input_short
xg1   I1P I1N O1P O1N VQS VQC VCM NBG VDD VSS gain_cell
xg2   O1P O1N O2P O2N VQS VQC VCM NBG VDD VSS gain_cell
xg3   O2P O2N O3P O3N VQS VQC VCM NBG VDD VSS gain_cell
xbuf  O3P O3N VOUTP VOUTN NBI NCI VDD VSS buffer

* OFFSET CANCELLATION AND TRIM
xlpf  O3P O3N XP XN FP FN FAST VDD VSS ofc_lpf
xfb   FP FN O1P O1N NBG VDD VSS ofc_pair
xdac  D4 D3 D2 D1 D0 XP XN HALF NBI NCI VDD VSS trim_dac
xcmp  VOUTP VOUTN HALF CLKC CMPO VDD VSS comparator

* ESTIMATED WIRE LOADS
cw_i1p I1P VSS 4f
cw_i1n I1N VSS 4f
cw_o1p O1P VSS 6f
cw_o1n O1N VSS 6f
cw_o2p O2P VSS 4f
cw_o2n O2N VSS 4f
cw_o3p O3P VSS 10f
cw_o3n O3N VSS 10f
cw_fp  FP  VSS 8f
cw_fn  FN  VSS 8f
cw_vqs VQS VSS 15f
cw_vqc VQC VSS 15f
cw_vcm VCM VSS 20f
cw_nbg NBG VSS 15f
cw_nbi NBI VSS 15f
cw_nci NCI VSS 15f
cw_half HALF VSS 10f

.ends pisvga
