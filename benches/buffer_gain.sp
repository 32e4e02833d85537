* buffer differential gain at 40 MHz into the ADC load
.include benches/supply.inc

* COMMON MODE
* x3's outputs sit at VCM in the macro, where its CMFB holds them, so the bias block's VCM
* drives the inputs here. The bias block is not drawn yet, so its schematic is used.
.include netlist/bias.spice
xbias iref vcm nbg bias_nbi nci vdd 0 bias

* NBI
* The bias block makes NBI from IREF on its input diode, so an ideal 10 uA feeds a copy of it.
inbi vdd nbi dc 10u
xnbi nbi nbi 0 0 sg13_lv_nmos w=2u l=1u ng=1 $ xmi_pin of the bias block

* INPUTS AT VCM
vdrive vd 0 dc 0 ac 1
binp inp 0 v = v(vcm) + 0.5 * v(vd)
binn inn 0 v = v(vcm) - 0.5 * v(vd)

xdut inp inn outp outn nbi nci vdd 0 buffer

* ADC LOAD
cload_p outp 0 1p
cload_n outn 0 1p

.control
op
ac lin 1 40meg 40meg
let gain = real(db(v(outp) - v(outn)))
echo "gain_db = $&gain"
.endc
.end
