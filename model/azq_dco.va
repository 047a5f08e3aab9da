// T = Tq + (1 - UP) tp(R), tplate dTq/dt = Tc(R, C) + (F - kfo sum 2^k z_k) tf(R) - Tq
// tfo dz_k/dt = -z_k while fine bit k is low, z_k = 1 while it is high
// f = EN (1 + ksup (V - vnom)) / T, dph/dt = f
// openvaf is continuous-time only: no cross, timer, transition, idtmod or absdelay

`include "constants.vams"
`include "disciplines.vams"

module azq_dco(VDD, VSS, EN, R0, R1, C0, C1, C2, C3, C4, F0, F1, F2, F3, F4, F5, F6, UP, P1, FOUT);
    inout VDD, VSS, EN, R0, R1, C0, C1, C2, C3, C4, F0, F1, F2, F3, F4, F5, F6, UP, P1, FOUT;
    electrical VDD, VSS, EN, R0, R1, C0, C1, C2, C3, C4, F0, F1, F2, F3, F4, F5, F6, UP, P1, FOUT;
    electrical ph, tq, z0, z1, z2, z3, z4, z5, z6;

    // coarse table Tc(R, C) in seconds; the card sets every entry at the corner
    // range 0
    parameter real t0_00 = 300.00p, t0_01 = 306.42p, t0_02 = 312.89p, t0_03 = 319.41p, t0_04 = 326.00p, t0_05 = 332.64p, t0_06 = 339.33p, t0_07 = 346.09p;
    parameter real t0_08 = 352.89p, t0_09 = 359.76p, t0_10 = 366.68p, t0_11 = 373.66p, t0_12 = 380.69p, t0_13 = 387.78p, t0_14 = 394.93p, t0_15 = 402.13p;
    parameter real t0_16 = 409.39p, t0_17 = 416.70p, t0_18 = 424.07p, t0_19 = 431.50p, t0_20 = 438.98p, t0_21 = 446.52p, t0_22 = 454.11p, t0_23 = 461.77p;
    parameter real t0_24 = 469.47p, t0_25 = 477.24p, t0_26 = 485.06p, t0_27 = 492.93p, t0_28 = 500.87p, t0_29 = 508.85p, t0_30 = 516.90p, t0_31 = 525.00p;
    // range 1
    parameter real t1_00 = 245.00p, t1_01 = 250.24p, t1_02 = 255.52p, t1_03 = 260.85p, t1_04 = 266.23p, t1_05 = 271.65p, t1_06 = 277.12p, t1_07 = 282.64p;
    parameter real t1_08 = 288.20p, t1_09 = 293.80p, t1_10 = 299.46p, t1_11 = 305.15p, t1_12 = 310.90p, t1_13 = 316.69p, t1_14 = 322.52p, t1_15 = 328.40p;
    parameter real t1_16 = 334.33p, t1_17 = 340.31p, t1_18 = 346.32p, t1_19 = 352.39p, t1_20 = 358.50p, t1_21 = 364.66p, t1_22 = 370.86p, t1_23 = 377.11p;
    parameter real t1_24 = 383.40p, t1_25 = 389.74p, t1_26 = 396.13p, t1_27 = 402.56p, t1_28 = 409.04p, t1_29 = 415.56p, t1_30 = 422.13p, t1_31 = 428.75p;
    // range 2
    parameter real t2_00 = 205.00p, t2_01 = 209.38p, t2_02 = 213.81p, t2_03 = 218.27p, t2_04 = 222.77p, t2_05 = 227.30p, t2_06 = 231.88p, t2_07 = 236.49p;
    parameter real t2_08 = 241.14p, t2_09 = 245.84p, t2_10 = 250.57p, t2_11 = 255.33p, t2_12 = 260.14p, t2_13 = 264.98p, t2_14 = 269.87p, t2_15 = 274.79p;
    parameter real t2_16 = 279.75p, t2_17 = 284.75p, t2_18 = 289.78p, t2_19 = 294.86p, t2_20 = 299.97p, t2_21 = 305.12p, t2_22 = 310.31p, t2_23 = 315.54p;
    parameter real t2_24 = 320.81p, t2_25 = 326.11p, t2_26 = 331.46p, t2_27 = 336.84p, t2_28 = 342.26p, t2_29 = 347.72p, t2_30 = 353.21p, t2_31 = 358.75p;
    // range 3
    parameter real t3_00 = 175.00p, t3_01 = 178.74p, t3_02 = 182.52p, t3_03 = 186.32p, t3_04 = 190.17p, t3_05 = 194.04p, t3_06 = 197.94p, t3_07 = 201.88p;
    parameter real t3_08 = 205.86p, t3_09 = 209.86p, t3_10 = 213.90p, t3_11 = 217.97p, t3_12 = 222.07p, t3_13 = 226.21p, t3_14 = 230.37p, t3_15 = 234.57p;
    parameter real t3_16 = 238.81p, t3_17 = 243.08p, t3_18 = 247.37p, t3_19 = 251.71p, t3_20 = 256.07p, t3_21 = 260.47p, t3_22 = 264.90p, t3_23 = 269.36p;
    parameter real t3_24 = 273.86p, t3_25 = 278.39p, t3_26 = 282.95p, t3_27 = 287.54p, t3_28 = 292.17p, t3_29 = 296.83p, t3_30 = 301.52p, t3_31 = 306.25p;

    // fine LSB and proportional step as periods
    parameter real tf0 = 60.1f, tf1 = 49.1f, tf2 = 41.1f, tf3 = 35.1f;
    parameter real tp0 = 31.3f, tp1 = 31.3f, tp2 = 31.3f, tp3 = 31.3f;
    parameter real tplate = 0.0;      // plate settling after a code change
    // plates of a fine bit whose switches open float and recharge, so the load that turns off first
    // reads kfo larger and settles with tfo
    parameter real kfo = 0.0;
    parameter real tfo = 1e-9;
    parameter real tfclose = 5e-12;   // a closed switch grounds its plates within a few ps
    parameter real ksup = 0.0;        // relative frequency per volt of supply
    parameter real vnom = 0.70;
    parameter real vth = 0.35;
    parameter real phase0 = 0.0;      // starting phase in cycles
    parameter real ash = 10.0;        // edges about T / (2 pi ash) wide
    // The 3 ps output pole holds 0.7 pC, far above chgtol, so the truncation-error control puts time
    // points on every edge and the bridges see exact crossings.
    parameter real rout = 3.0;
    parameter real cout = 1p;
    parameter real cph = 1p;
    parameter real gph = 1e-18;       // defines the phase at DC only

    integer r, c, fc, en, b0, b1, b2, b3, b4, b5, b6;
    real tc, tf, tp, per, f, vs, x, upc, opened;

    analog begin
        vs = V(VDD, VSS);
        en = V(EN, VSS) > vth;
        r  = (V(R0, VSS) > vth) + 2 * (V(R1, VSS) > vth);
        c  = (V(C0, VSS) > vth) + 2 * (V(C1, VSS) > vth) + 4 * (V(C2, VSS) > vth)
           + 8 * (V(C3, VSS) > vth) + 16 * (V(C4, VSS) > vth);
        b0 = V(F0, VSS) > vth;
        b1 = V(F1, VSS) > vth;
        b2 = V(F2, VSS) > vth;
        b3 = V(F3, VSS) > vth;
        b4 = V(F4, VSS) > vth;
        b5 = V(F5, VSS) > vth;
        b6 = V(F6, VSS) > vth;
        fc = b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4 + 32 * b5 + 64 * b6;

        case (32 * r + c)
              0: tc = t0_00;    1: tc = t0_01;    2: tc = t0_02;    3: tc = t0_03;
              4: tc = t0_04;    5: tc = t0_05;    6: tc = t0_06;    7: tc = t0_07;
              8: tc = t0_08;    9: tc = t0_09;   10: tc = t0_10;   11: tc = t0_11;
             12: tc = t0_12;   13: tc = t0_13;   14: tc = t0_14;   15: tc = t0_15;
             16: tc = t0_16;   17: tc = t0_17;   18: tc = t0_18;   19: tc = t0_19;
             20: tc = t0_20;   21: tc = t0_21;   22: tc = t0_22;   23: tc = t0_23;
             24: tc = t0_24;   25: tc = t0_25;   26: tc = t0_26;   27: tc = t0_27;
             28: tc = t0_28;   29: tc = t0_29;   30: tc = t0_30;   31: tc = t0_31;
             32: tc = t1_00;   33: tc = t1_01;   34: tc = t1_02;   35: tc = t1_03;
             36: tc = t1_04;   37: tc = t1_05;   38: tc = t1_06;   39: tc = t1_07;
             40: tc = t1_08;   41: tc = t1_09;   42: tc = t1_10;   43: tc = t1_11;
             44: tc = t1_12;   45: tc = t1_13;   46: tc = t1_14;   47: tc = t1_15;
             48: tc = t1_16;   49: tc = t1_17;   50: tc = t1_18;   51: tc = t1_19;
             52: tc = t1_20;   53: tc = t1_21;   54: tc = t1_22;   55: tc = t1_23;
             56: tc = t1_24;   57: tc = t1_25;   58: tc = t1_26;   59: tc = t1_27;
             60: tc = t1_28;   61: tc = t1_29;   62: tc = t1_30;   63: tc = t1_31;
             64: tc = t2_00;   65: tc = t2_01;   66: tc = t2_02;   67: tc = t2_03;
             68: tc = t2_04;   69: tc = t2_05;   70: tc = t2_06;   71: tc = t2_07;
             72: tc = t2_08;   73: tc = t2_09;   74: tc = t2_10;   75: tc = t2_11;
             76: tc = t2_12;   77: tc = t2_13;   78: tc = t2_14;   79: tc = t2_15;
             80: tc = t2_16;   81: tc = t2_17;   82: tc = t2_18;   83: tc = t2_19;
             84: tc = t2_20;   85: tc = t2_21;   86: tc = t2_22;   87: tc = t2_23;
             88: tc = t2_24;   89: tc = t2_25;   90: tc = t2_26;   91: tc = t2_27;
             92: tc = t2_28;   93: tc = t2_29;   94: tc = t2_30;   95: tc = t2_31;
             96: tc = t3_00;   97: tc = t3_01;   98: tc = t3_02;   99: tc = t3_03;
            100: tc = t3_04;  101: tc = t3_05;  102: tc = t3_06;  103: tc = t3_07;
            104: tc = t3_08;  105: tc = t3_09;  106: tc = t3_10;  107: tc = t3_11;
            108: tc = t3_12;  109: tc = t3_13;  110: tc = t3_14;  111: tc = t3_15;
            112: tc = t3_16;  113: tc = t3_17;  114: tc = t3_18;  115: tc = t3_19;
            116: tc = t3_20;  117: tc = t3_21;  118: tc = t3_22;  119: tc = t3_23;
            120: tc = t3_24;  121: tc = t3_25;  122: tc = t3_26;  123: tc = t3_27;
            124: tc = t3_28;  125: tc = t3_29;  126: tc = t3_30;  127: tc = t3_31;
            default: tc = t0_31;
        endcase
        case (r)
            0: begin tf = tf0; tp = tp0; end
            1: begin tf = tf1; tp = tp1; end
            2: begin tf = tf2; tp = tp2; end
            default: begin tf = tf3; tp = tp3; end
        endcase

        // opened fine plates, in LSB
        I(z0) <+ ddt(tfo * V(z0)) + (1 - b0) * V(z0) + b0 * (V(z0) - 1) * tfo / tfclose;
        I(z1) <+ ddt(tfo * V(z1)) + (1 - b1) * V(z1) + b1 * (V(z1) - 1) * tfo / tfclose;
        I(z2) <+ ddt(tfo * V(z2)) + (1 - b2) * V(z2) + b2 * (V(z2) - 1) * tfo / tfclose;
        I(z3) <+ ddt(tfo * V(z3)) + (1 - b3) * V(z3) + b3 * (V(z3) - 1) * tfo / tfclose;
        I(z4) <+ ddt(tfo * V(z4)) + (1 - b4) * V(z4) + b4 * (V(z4) - 1) * tfo / tfclose;
        I(z5) <+ ddt(tfo * V(z5)) + (1 - b5) * V(z5) + b5 * (V(z5) - 1) * tfo / tfclose;
        I(z6) <+ ddt(tfo * V(z6)) + (1 - b6) * V(z6) + b6 * (V(z6) - 1) * tfo / tfclose;
        opened = (1 - b0) * V(z0) + 2 * (1 - b1) * V(z1) + 4 * (1 - b2) * V(z2) + 8 * (1 - b3) * V(z3)
               + 16 * (1 - b4) * V(z4) + 32 * (1 - b5) * V(z5) + 64 * (1 - b6) * V(z6);

        // code period in ps on node tq, lagging by the plates' settling
        I(tq) <+ ddt(tplate * V(tq)) + V(tq) - (tc + (fc - kfo * opened) * tf) * 1e12;
        // UP comes from a transistor latch in some decks: a step in it would stall Newton at the threshold
        upc = 0.5 * (1.0 + tanh((V(UP, VSS) - vth) / 0.02));
        per = V(tq) * 1e-12 + (1 - upc) * tp;
        f = en * (1.0 + ksup * (vs - vnom)) / per;

        I(ph) <+ cph * ddt(V(ph)) - cph * f + gph * V(ph);

        // P1 lags P0 by an eighth of a cycle
        x = vs * 0.5 * (1.0 + tanh(ash * sin(2.0 * `M_PI * (V(ph) + phase0 - 0.125))));
        I(P1, VSS) <+ (V(P1, VSS) - x) / rout + ddt(cout * V(P1, VSS));

        // frequency in GHz, observation only
        I(FOUT, VSS) <+ V(FOUT, VSS) - f * 1e-9;
    end
endmodule
