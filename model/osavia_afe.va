// osavia_afe: behavioural model of the Osavia analog macro for OpenVAF (doc/model.md)
`include "constants.vams"
`include "disciplines.vams"

module osavia_afe(VDD, VSS, EN, SEL, CT, STEM, REF, OSC);
    inout VDD, VSS, EN, SEL, CT, STEM, REF, OSC;
    electrical VDD, VSS, EN, SEL, CT, STEM, REF, OSC;
    electrical x, qd;

    // thresholds (V) at the trigger supply vnom, and their supply coefficients (V/V)
    parameter real vsph = 1.2 from (0:inf);
    parameter real vspl = 0.6 from (0:inf);
    parameter real vnom = 1.8 from (0:inf);
    parameter real ksph = 0.6;
    parameter real kspl = 0.3;
    // trigger-to-drive delay (s)
    parameter real td = 30e-9 from (0:inf);
    // drive path resistance up (header, driver, switch) and down (driver, switch); header alone
    parameter real rup = 63 from (0:inf);
    parameter real rdn = 38 from (0:inf);
    parameter real rhdr = 21 from [0:inf);
    // supply current while enabled (A); driver's own switched capacitance (F)
    parameter real iq = 14e-6 from [0:inf);
    parameter real cdyn = 1.7e-12 from [0:inf);
    // CT discharge resistance while disabled; OSC output resistance
    parameter real rdis = 730 from (0:inf);
    parameter real rosc = 2e3 from (0:inf);
    // bistable gain and time constant, decision and drive widths, logic width, state conductance
    parameter real g = 2 from (1:inf);
    parameter real tau = 20e-12 from (0:inf);
    parameter real xw = 0.05 from (0:inf);
    parameter real wd = 0.005 from (0:inf);
    parameter real vlw = 0.02 from (0:inf);
    parameter real gs = 1e-3 from (0:inf);
    // time step bound at a fold and at a drive edge
    parameter real tfine = 1e-9 from (0:inf);

    real vdd, en, sel, d, i_up_s, i_dn_s, i_up_r, i_dn_r, vddi, vh, vl, u, xf, k, q, dqd, dd, oh;

    analog begin
        vdd = V(VDD, VSS);
        en = 0.5*(1 + tanh((V(EN, VSS) - 0.5*vdd)/vlw));
        sel = 0.5*(1 + tanh((V(SEL, VSS) - 0.5*vdd)/vlw));

        // drive: switched conductances to the selected pad
        d = 0.5*(1 + tanh((V(qd) - 0.5)/wd));
        i_up_s = en*sel*d*V(VDD, STEM)/rup;
        i_dn_s = en*sel*(1 - d)*V(STEM, VSS)/rdn;
        i_up_r = en*(1 - sel)*d*V(VDD, REF)/rup;
        i_dn_r = en*(1 - sel)*(1 - d)*V(REF, VSS)/rdn;
        I(VDD, STEM) <+ i_up_s;
        I(STEM, VSS) <+ i_dn_s;
        I(VDD, REF) <+ i_up_r;
        I(REF, VSS) <+ i_dn_r;

        // thresholds on the gated supply
        vddi = vdd - rhdr*(i_up_s + i_up_r + en*iq);
        vh = vsph + ksph*(vddi - vnom);
        vl = vspl + kspl*(vddi - vnom);

        // bistable trigger state, folds at u = +-1
        u = (V(CT, VSS) - 0.5*(vh + vl))/(0.5*(vh - vl));
        xf = sqrt(1 - 1/g);
        k = xf - atanh(xf)/g;
        I(x) <+ gs*ddt(tau*V(x));
        I(x) <+ -gs*(tanh(g*(V(x) - k*u)) - V(x));

        // decision and trigger-to-drive lag
        q = 0.5*(1 + tanh(V(x)/xw));
        I(qd) <+ gs*ddt(td/ln(2)*V(qd));
        I(qd) <+ -gs*(q - V(qd));
        // rate of the drive (dd/dt), for the driver's own charge
        dqd = (q - V(qd))*ln(2)/td;
        dd = 2*d*(1 - d)/wd*dqd;

        // fine steps while the state passes a fold (|x| near xf) and while the drive switches
        if (abs(V(x)) < xf + 0.02 || abs(V(qd) - 0.5) < 0.15) $bound_step(tfine);

        // CT discharge while disabled
        I(CT, VSS) <+ (1 - en)*V(CT, VSS)/rdis;

        // supply: static current, and the driver's own charge at each rising drive edge
        I(VDD, VSS) <+ en*(iq + cdyn*vdd*0.5*(dd + abs(dd)));

        // OSC in phase with the drive, high while disabled
        oh = 1 - en*(1 - d);
        I(VDD, OSC) <+ oh*V(VDD, OSC)/rosc;
        I(OSC, VSS) <+ (1 - oh)*V(OSC, VSS)/rosc;
    end
endmodule
