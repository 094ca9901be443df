.include benches/ota_telescopic.spice

* OTA INPUTS AT VCMI
Rin1p cm in1p 10k
Rin1n cm in1n 10k
Rin2p cm in2p 10k
Rin2n cm in2n 10k
Rin3p cm in3p 10k
Rin3n cm in3n 10k
Rin4p cm in4p 10k
Rin4n cm in4n 10k

* TAP AMMETERS
Vitap1 itap1 tail1 0
Vitap2 itap2 tail2 0
Vitap3 itap3 tail3 0
Vitap4 itap4 tail4 0

Xota1 vdd_ota 0 tail1 in1p in1n out1p out1n vbn vcn vcp ota_x4
Xota2 vdd_ota 0 tail2 in2p in2n out2p out2n vbn vcn vcp ota_x2
Xota3 vdd_ota 0 tail3 in3p in3n out3p out3n vbn vcn vcp ota_x1
Xota4 vdd_ota 0 tail4 in4p in4n out4p out4n vbn vcn vcp ota_x1
