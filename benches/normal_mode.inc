* NORMAL MODE LOGIC LEVELS
* Blank fuses: the DAC sits at mid code 16.
vshort short 0 0
vfast fast 0 0
vclkc clkc 0 0
vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
