core start-up from a supply ramp
.param code=32
.param tramp=1e-6
.csparam tramp={tramp}
.include benches/fixture.spice
Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp faltrim

* SUPPLY RAMP, EN TIED HIGH
Vsup vsup 0 pwl(0 0 {tramp} {vdd})
Rsup vsup vdd 0.5
Ren vdd en 1k
Rtmode tmode 0 1G
Rtforce tforce 0 1G
Rtsense_p tsense_p 0 1G
Rtsense_n tsense_n 0 1G

* OTA AT EACH TAP
.include benches/loads.spice
Vota vota_supply 0 pwl(0 0 {tramp} {vdd})
Rota vota_supply vdd_ota 0.5

.control
save @m.xdut.xcore.xm1a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xm1b.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xm1c.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xm1d.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xm1e.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xm1f.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xm1g.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xm1h.msky130_fd_pr__pfet_01v8_lvt[id]
let tstop = tramp + 40e-6
tran 10n $&tstop 0 0.2u
let core_current = @m.xdut.xcore.xm1a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xm1b.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xm1c.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xm1d.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xm1e.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xm1f.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xm1g.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xm1h.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata current.txt core_current
echo "t0 = $&tramp"
.endc
.end
