* REFERENCE OUTPUT IMPEDANCE
riref_out vdd iref 10meg

* MIXER SOURCE
* The mixer's output sits at VCM, so the two 100 ohm arms ride on it. The arms are noiseless,
* because the noise figure is input-referred to the source.
vin_common vin_c 0 dc 0
bsource_p vsp 0 v = v(vcm) + v(vin_c) + 0.5 * v(vin_d)
bsource_n vsn 0 v = v(vcm) + v(vin_c) - 0.5 * v(vin_d)
rsrc_p vsp vinp 100 noisy=0
rsrc_n vsn vinn 100 noisy=0

* GAIN CONTROL SOURCE
vctl_source vctl_s 0 dc {vctl}
rctl vctl_s vctl 1k

* ADC LOAD
cadc_p voutp 0 1p
cadc_n voutn 0 1p

* MACRO
xdut vdd 0 iref vinp vinn vctl voutp voutn vcm short fast clkc cmpo d4 d3 d2 d1 d0 pisvga
