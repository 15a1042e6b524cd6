* LEPBRIDGE omir_ratio: differential output current over input current of lep_omir alone

* Supplies and bias currents, as lep_bias feeds them
Vdda vdda 0 {vdd}
Iibp ibp_omir 0 10u
Iibn vdda ibn_omir 10u

* Summing nodes fed as the core's two copies feed them (2 x 60 uA), less the DAC at mid-scale
Isump vdda sump dc 110u ac 0.5
Isumn vdda sumn dc 110u ac 0.5 180

* Outputs held at their common mode, the RF centre tap at vocm
Voutp outp 0 {0.4*vdd+1.0}
Voutn outn 0 {0.4*vdd+1.0}
Vrfmid rfmid 0 {0.4*vdd}
Vvocm vocm 0 {0.4*vdd}

xdut sump sumn outp outn rfmid vocm ibp_omir ibn_omir vdda 0 lep_omir

.control
op
print v(sump) v(sumn) v(xdut.vcmfb)
ac lin 1 1k 1k
let ratio = abs(i(voutn) - i(voutp))
let ratio_db = db(ratio)
print ratio_db ratio
.endc
.end
