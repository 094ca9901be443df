tap-1 input-pair gm after trim
.param code=32
.include benches/fixture.spice
Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp faltrim
.include benches/loads.spice

* SUPPLY AND PINS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
* The OTAs have their own source, so the macro's supply current is its own consumption.
Vota vota_supply 0 {vdd}
Rota vota_supply vdd_ota 0.5
Ren vdd en 1k
Rtmode tmode 0 1G
Rtforce tforce 0 1G
Rtsense_p tsense_p 0 1G
Rtsense_n tsense_n 0 1G

* The operating point fails dynamic gmin stepping and then takes true gmin stepping. Going to
* gmin stepping of a fixed count, and from there to source stepping, reaches the same point in
* half the time.
.options gminsteps=10

.control
op
* one side of the tap-1 OTA, four slices of four units
let gm_tap1 = @m.xota1.xs1.xminp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs1.xminp2.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs1.xminp3.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs1.xminp4.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs2.xminp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs2.xminp2.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs2.xminp3.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs2.xminp4.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs3.xminp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs3.xminp2.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs3.xminp3.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs3.xminp4.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs4.xminp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs4.xminp2.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs4.xminp3.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1 = gm_tap1 + @m.xota1.xs4.xminp4.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tap1_us = gm_tap1*1e6
let itap1_ua = -i(vitap1)*1e6
echo "gm_tap1_us = $&gm_tap1_us"
echo "itap1_ua = $&itap1_ua"
.endc
.end
