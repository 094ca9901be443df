whole macro powered up with an OTA at each tap
.param code=32
.include benches/fixture.spice
Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp faltrim
.include benches/loads.spice

* SUPPLY RAMP, EN TIED HIGH
Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 0.5
* The OTAs have their own source, so the macro's supply current is its own consumption.
Vota vota_supply 0 pwl(0 0 1u {vdd})
Rota vota_supply vdd_ota 0.5
Ren vdd en 1k
Rtmode tmode 0 1G
Rtforce tforce 0 1G
Rtsense_p tsense_p 0 1G
Rtsense_n tsense_n 0 1G

.control
* PROBES
* Slices of one OTA share their nodes, so slice 1 stands for the others in the margins.
set pdevices = ( xmtail xminp1 xminn1 xmcasp xmcasn xmcmtailp xmcmtailn xmcmsensep xmcmsensen xmcmrefp xmcmrefn )
set ndevices = ( xmncasp xmncasn xmloadp xmloadn xmcmrefc xmcmsensec )
save v(vbn) v(vcn) v(vcp) v(vsup) i(vsup) i(vitap1) i(vitap2) i(vitap3) i(vitap4)
foreach ota 1 2 3 4
  foreach slice 1 2 3 4
    if ($ota = 1) or ($slice <= 4 / $ota)
      foreach unit 1 2 3 4
        save @m.xota{$ota}.xs{$slice}.xminp{$unit}.msky130_fd_pr__pfet_01v8_lvt[gm]
      end
    end
  end
  foreach device $pdevices
    save @m.xota{$ota}.xs1.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
    save @m.xota{$ota}.xs1.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  end
  foreach device $ndevices
    save @m.xota{$ota}.xs1.{$device}.msky130_fd_pr__nfet_01v8[vds]
    save @m.xota{$ota}.xs1.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
end

tran 10n 30u 0 0.1u
let last = length(time) - 1

* INPUT-PAIR GM, ONE SIDE OF EACH OTA
foreach ota 1 2 3 4
  let gm_sum = 0
  foreach slice 1 2 3 4
    if ($ota = 1) or ($slice <= 4 / $ota)
      foreach unit 1 2 3 4
        let gm_unit = @m.xota{$ota}.xs{$slice}.xminp{$unit}.msky130_fd_pr__pfet_01v8_lvt[gm]
        let gm_sum = gm_sum + gm_unit[last]
      end
    end
  end
  echo "gm{$ota} = $&gm_sum"
end

* SATURATION MARGIN, VDS - VDSAT
let margin_min = 10
foreach ota 1 2 3 4
  foreach device $pdevices
    let vds = @m.xota{$ota}.xs1.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat = @m.xota{$ota}.xs1.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let margin = abs(vds[last]) - abs(vdsat[last])
    if margin < margin_min
      let margin_min = margin
    end
  end
  foreach device $ndevices
    let vds = @m.xota{$ota}.xs1.{$device}.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xota{$ota}.xs1.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    let margin = abs(vds[last]) - abs(vdsat[last])
    if margin < margin_min
      let margin_min = margin
    end
  end
end
echo "margin_min = $&margin_min"

* TAPS, OTA GATES AND OWN POWER
* Each tap current is the average over the last microsecond, because a single transient point
* can carry trapezoidal ringing of a few tenths of a microampere.
foreach tap 1 2 3 4
  let tap_current = -i(vitap{$tap})
  meas tran tap_average avg tap_current from=29u to=30u
  let tap_ua = tap_average*1e6
  echo "itap{$tap}_ua = $&tap_ua"
end
let gate_vbn = v(vbn)
let gate_vcn = v(vcn)
let gate_vcp = v(vcp)
let vbn = gate_vbn[last]
let vcn = gate_vcn[last]
let vcp = gate_vcp[last]
echo "vbn = $&vbn"
echo "vcn = $&vcn"
echo "vcp = $&vcp"
let supply_power = -i(vsup)*v(vsup)
meas tran own_power avg supply_power from=25u to=30u
let own_uw = own_power*1e6
echo "own_uw = $&own_uw"
.endc
.end
