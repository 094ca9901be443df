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

* DC FEEDBACK
* Each output returns to the opposite input through 100 kOhm against the 10 kOhm input
* resistor, a closed-loop gain of 10. Left open, an OTA of about 60 dB would turn a few mV of
* offset into an output at a rail, in an operating point and in a transient.
XRf1p out1p in1n 0 sky130_fd_pr__res_high_po w=0.69 l=211
XRf1n out1n in1p 0 sky130_fd_pr__res_high_po w=0.69 l=211
XRf2p out2p in2n 0 sky130_fd_pr__res_high_po w=0.69 l=211
XRf2n out2n in2p 0 sky130_fd_pr__res_high_po w=0.69 l=211
XRf3p out3p in3n 0 sky130_fd_pr__res_high_po w=0.69 l=211
XRf3n out3n in3p 0 sky130_fd_pr__res_high_po w=0.69 l=211
XRf4p out4p in4n 0 sky130_fd_pr__res_high_po w=0.69 l=211
XRf4n out4n in4p 0 sky130_fd_pr__res_high_po w=0.69 l=211

* OUTPUT LOADS
* The next stage's share of each tap, 1, 0.5, 0.25 and 0.25 pF a side
XCl1p out1p 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCl1n out1n 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCl2p out2p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCl2n out2n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCl3p out3p 0 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCl3n out3n 0 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCl4p out4p 0 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCl4n out4n 0 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* TAP AMMETERS
Vitap1 itap1 tail1 0
Vitap2 itap2 tail2 0
Vitap3 itap3 tail3 0
Vitap4 itap4 tail4 0

Xota1 vdd_ota 0 tail1 in1p in1n out1p out1n vbn vcn vcp ota_x4
Xota2 vdd_ota 0 tail2 in2p in2n out2p out2n vbn vcn vcp ota_x2
Xota3 vdd_ota 0 tail3 in3p in3n out3p out3n vbn vcn vcp ota_x1
Xota4 vdd_ota 0 tail4 in4p in4n out4p out4n vbn vcn vcp ota_x1
