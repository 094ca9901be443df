// Behavioural model of the faltrim bias macro, fitted per corner from block runs.

`include "constants.vams"
`include "disciplines.vams"

module faltrim(vdd, vss, t5, t4, t3, t2, t1, t0, itap1, itap2, itap3, itap4, icore, gm1, rcore);
    inout vdd, vss, t5, t4, t3, t2, t1, t0, itap1, itap2, itap3, itap4;
    output icore, gm1, rcore;
    electrical vdd, vss, t5, t4, t3, t2, t1, t0, itap1, itap2, itap3, itap4, icore, gm1, rcore;
    electrical core;

    // TRIM ARRAY
    // Conductances at tfit: the four main units, then the shunt of each bit.
    parameter real gmain = 88.96e-6;
    parameter real gshunt5 = 17.79e-6;
    parameter real gshunt4 = 8.90e-6;
    parameter real gshunt3 = 4.45e-6;
    parameter real gshunt2 = 2.22e-6;
    parameter real gshunt1 = 1.11e-6;
    parameter real gshunt0 = 0.556e-6;
    // res_high_po body, referred to its own nominal temperature
    parameter real tc1 = 0.514e-3;
    parameter real tc2 = 1.22e-6;
    parameter real tnom_body = 30.0;
    // off-state conductance of the open shunt switches per unit of width, beyond that at tfit
    parameter real leak_0 = 0.0;
    parameter real leak_1 = 0.0;
    parameter real leak_2 = 0.0;

    // CORE
    // I R = VSG1(I / m1) - VSG2(I / (k m1)), each side an EKV unit as it sits in the core.
    // Each parameter is p0 + p1 (T - tfit) + p2 (T - tfit)^2, T in degrees C.
    parameter real k = 4.0;
    parameter real m1 = 8.0;
    parameter real vt1_0 = 0.47;
    parameter real vt1_1 = 0.0;
    parameter real vt1_2 = 0.0;
    parameter real n1_0 = 1.6;
    parameter real n1_1 = 0.0;
    parameter real n1_2 = 0.0;
    parameter real lnis1_0 = -15.0;
    parameter real lnis1_1 = 0.0;
    parameter real lnis1_2 = 0.0;
    parameter real vt2_0 = 0.43;
    parameter real vt2_1 = 0.0;
    parameter real vt2_2 = 0.0;
    parameter real n2_0 = 1.4;
    parameter real n2_1 = 0.0;
    parameter real n2_2 = 0.0;
    parameter real lnis2_0 = -15.5;
    parameter real lnis2_1 = 0.0;
    parameter real lnis2_2 = 0.0;
    parameter real tfit = 27.0;
    // starting point of the core solve
    parameter real iguess = 10e-6;

    // DISTRIBUTION MIRROR
    // tap k = units_k gain_k I (1 + slope (I / igain - 1))
    parameter real igain = 10e-6;
    parameter real gain1_0 = 1.0;
    parameter real gain1_1 = 0.0;
    parameter real gain1_2 = 0.0;
    parameter real gain2_0 = 1.0;
    parameter real gain2_1 = 0.0;
    parameter real gain2_2 = 0.0;
    parameter real gain3_0 = 1.0;
    parameter real gain3_1 = 0.0;
    parameter real gain3_2 = 0.0;
    parameter real gain4_0 = 1.0;
    parameter real gain4_1 = 0.0;
    parameter real gain4_2 = 0.0;
    parameter real slope_0 = 0.0;
    parameter real slope_1 = 0.0;
    parameter real slope_2 = 0.0;

    // SUPPLY
    parameter real vfit = 1.8;
    parameter real ksupply = 0.0;

    // TAP-1 OTA
    // The tail passes tail times the tap current, split over the pairunits units of each side.
    parameter real tail_0 = 1.0;
    parameter real tail_1 = 0.0;
    parameter real tail_2 = 0.0;
    parameter real pairunits = 16.0;
    parameter real np_0 = 1.5;
    parameter real np_1 = 0.0;
    parameter real np_2 = 0.0;
    parameter real lnisp_0 = -14.0;
    parameter real lnisp_1 = 0.0;
    parameter real lnisp_2 = 0.0;

    // MISMATCH OF ONE DIE
    (*type="instance"*) parameter real offset = 0.0;
    (*type="instance"*) parameter real mirror = 0.0;
    (*type="instance"*) parameter real copy = 0.0;
    (*type="instance"*) parameter real tap1 = 0.0;
    (*type="instance"*) parameter real tap2 = 0.0;
    (*type="instance"*) parameter real tap3 = 0.0;
    (*type="instance"*) parameter real tap4 = 0.0;
    (*type="instance"*) parameter real tail = 0.0;
    (*type="instance"*) parameter real rmain = 0.0;
    (*type="instance"*) parameter real rshunt5 = 0.0;
    (*type="instance"*) parameter real rshunt4 = 0.0;
    (*type="instance"*) parameter real rshunt3 = 0.0;
    (*type="instance"*) parameter real rshunt2 = 0.0;
    (*type="instance"*) parameter real rshunt1 = 0.0;
    (*type="instance"*) parameter real rshunt0 = 0.0;

    real t, x, ut, supply, half;
    real b5, b4, b3, b2, b1, b0;
    real body, conductance, resistance;
    real vt1, n1, is1, vt2, n2, is2;
    real current, current1, vsg1, vsg2, copied, itap;
    real slope, share, itail, level, npair, ispair, gm;

    analog function real poly;
        input c0, c1, c2, d;
        real c0, c1, c2, d;
        poly = c0 + c1 * d + c2 * d * d;
    endfunction

    analog begin
        t = $temperature - `P_CELSIUS0;
        x = t - tfit;
        ut = `P_K * $temperature / `P_Q;
        supply = V(vdd, vss);
        half = 0.5 * supply;

        // code
        b5 = V(t5, vss) > half ? 1.0 : 0.0;
        b4 = V(t4, vss) > half ? 1.0 : 0.0;
        b3 = V(t3, vss) > half ? 1.0 : 0.0;
        b2 = V(t2, vss) > half ? 1.0 : 0.0;
        b1 = V(t1, vss) > half ? 1.0 : 0.0;
        b0 = V(t0, vss) > half ? 1.0 : 0.0;

        // R(code, T)
        body = (1.0 + tc1 * (tfit - tnom_body) + tc2 * (tfit - tnom_body) * (tfit - tnom_body))
            / (1.0 + tc1 * (t - tnom_body) + tc2 * (t - tnom_body) * (t - tnom_body));
        conductance = body * (gmain / (1.0 + rmain)
            + b5 * gshunt5 / (1.0 + rshunt5) + b4 * gshunt4 / (1.0 + rshunt4)
            + b3 * gshunt3 / (1.0 + rshunt3) + b2 * gshunt2 / (1.0 + rshunt2)
            + b1 * gshunt1 / (1.0 + rshunt1) + b0 * gshunt0 / (1.0 + rshunt0))
            + poly(leak_0, leak_1, leak_2, x) * (32.0 * (1.0 - b5) + 16.0 * (1.0 - b4) + 8.0 * (1.0 - b3)
            + 4.0 * (1.0 - b2) + 2.0 * (1.0 - b1) + (1.0 - b0));
        resistance = 1.0 / conductance;

        // EKV units at T
        vt1 = poly(vt1_0, vt1_1, vt1_2, x);
        n1 = poly(n1_0, n1_1, n1_2, x);
        is1 = exp(poly(lnis1_0, lnis1_1, lnis1_2, x));
        vt2 = poly(vt2_0, vt2_1, vt2_2, x);
        n2 = poly(n2_0, n2_1, n2_2, x);
        is2 = exp(poly(lnis2_0, lnis2_1, lnis2_2, x));

        // core current, solved on the internal node
        // V(core) is ln(I / iguess), which keeps I positive in every Newton step.
        current = iguess * limexp(V(core));
        current1 = current * (1.0 + mirror);
        vsg1 = vt1 + 2.0 * n1 * ut * ln(exp(sqrt(current1 / (m1 * is1))) - 1.0);
        vsg2 = vt2 + 2.0 * n2 * ut * ln(exp(sqrt(current / (k * m1 * is2))) - 1.0);
        I(core) <+ current * resistance - (vsg1 - vsg2 + offset);

        // supply, then the taps
        current = current * (1.0 + ksupply * (supply - vfit));
        copied = current * (1.0 + copy);
        slope = 1.0 + poly(slope_0, slope_1, slope_2, x) * (copied / igain - 1.0);
        itap = 4.0 * poly(gain1_0, gain1_1, gain1_2, x) * (1.0 + tap1) * slope * copied;
        I(itap1, vss) <+ itap;
        I(itap2, vss) <+ 2.0 * poly(gain2_0, gain2_1, gain2_2, x) * (1.0 + tap2) * slope * copied;
        I(itap3, vss) <+ poly(gain3_0, gain3_1, gain3_2, x) * (1.0 + tap3) * slope * copied;
        I(itap4, vss) <+ poly(gain4_0, gain4_1, gain4_2, x) * (1.0 + tap4) * slope * copied;

        // tap-1 pair gm, EKV gm/ID at the unit's share of the tail
        itail = itap * poly(tail_0, tail_1, tail_2, x) * (1.0 + tail);
        share = 0.5 * itail / pairunits;
        npair = poly(np_0, np_1, np_2, x);
        ispair = exp(poly(lnisp_0, lnisp_1, lnisp_2, x));
        level = sqrt(share / ispair);
        gm = pairunits * share / (npair * ut) * (1.0 - exp(-level)) / level;

        // readouts in uA, uS and kOhm
        V(icore, vss) <+ 1e6 * current;
        V(gm1, vss) <+ 1e6 * gm;
        V(rcore, vss) <+ 1e-3 * resistance;
    end
endmodule
