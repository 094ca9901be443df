// Blackbox of the trimmed constant-gm bias macro, for the digital top.
(* blackbox *)
module faltrim (
`ifdef USE_POWER_PINS
    inout vdd,
    inout vss,
`endif
    input en,
    input tmode,
    input t5,
    input t4,
    input t3,
    input t2,
    input t1,
    input t0,
    inout tforce,
    inout tsense_p,
    inout tsense_n,
    input vcmi,
    inout itap1,
    inout itap2,
    inout itap3,
    inout itap4,
    output vbn,
    output vcn,
    output vcp
);
endmodule
