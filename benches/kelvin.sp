faltrim core Kelvin reading at code 32

* SUPPLY AND MODE
Vsup vdd 0 {vdd}
Ven en 0 0
Vtmode tmode 0 {vdd}

* CODE 32
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* FORCE AND METER
Itest tforce 0 10u
Rmeter tsense_p tsense_n 1G

* The top cell joins pdrv to pgate, so the deck does too.
Xcore vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n pgate pgate pcas ncas ngate faltrim_core

* REFERENCE UNIT
* One res_high_po unit of the array's size carries the 2 uA that each of the five units in
* parallel carries at code 32, from the same supply end.
XRref vdd ref 0 sky130_fd_pr__res_high_po w=0.69 l=118.21
Iref ref 0 2u

.control
op
let kelvin = v(tsense_p) - v(tsense_n)
let unit = v(vdd) - v(ref)
let r32_kohm = kelvin/10e-6/1e3
let r32_err_pct = (kelvin/unit - 1)*100
echo "r32_kohm = $&r32_kohm"
echo "r32_err_pct = $&r32_err_pct"
.endc
.end
