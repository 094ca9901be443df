.include cells/faltrim.spice

* TRIM PINS
Vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Rb5 b5 t5 1k
Rb4 b4 t4 1k
Rb3 b3 t3 1k
Rb2 b2 t2 1k
Rb1 b1 t1 1k
Rb0 b0 t0 1k

* OTA INPUT COMMON MODE
Vcm cm 0 0.6
Rcm cm vcmi 10k
