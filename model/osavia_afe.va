// osavia_afe: behavioural model of the Osavia analog macro, for OpenVAF
//
// Equations (all continuous; no events):
//   en   = s(V(EN) - V(VDD)/2),  sel = s(V(SEL) - V(VDD)/2),  s(v) = (1 + tanh(v/vlw))/2
//   vddi = V(VDD) - rhdr*(i_up + iq*en)                        gated supply of the trigger
//   vsph = vsph0 + ksph*(vddi - vnom),  vspl = vspl0 + kspl*(vddi - vnom)
//   u    = (V(CT) - (vsph + vspl)/2) / ((vsph - vspl)/2)       CT normalised: folds at u = +-1
//   tau * dx/dt = tanh(g*(x - k*u)) - x                        bistable trigger state
//       k = xf - atanh(xf)/g,  xf = sqrt(1 - 1/g)              so its folds fall at u = +-1
//   q    = (1 + tanh(x/xw))/2                                  trigger decision, 1 = drive high
//   td * dqd/dt = q - qd                                       trigger-to-drive lag
//   pad P (STEM if sel, REF if not), switched conductances:
//       i(VDD -> P) = en*sp*qd*V(VDD,P)/rup,  i(P -> VSS) = en*sp*(1 - qd)*V(P,VSS)/rdn
//       sp = sel for STEM, 1 - sel for REF; the other pad draws nothing
//   i(CT -> VSS)  = (1 - en)*V(CT,VSS)/rdis                    CT discharge while disabled
//   i(VDD -> VSS) = en*(iq + cdyn*V(VDD,VSS)*max(dqd/dt, 0))   trigger, driver's own charge
//   OSC: oh = 1 - en*(1 - qd) on VDD through rosc up, rosc down
`include "constants.vams"
`include "disciplines.vams"

module osavia_afe(VDD, VSS, EN, SEL, CT, STEM, REF, OSC);
    inout VDD, VSS, EN, SEL, CT, STEM, REF, OSC;
    electrical VDD, VSS, EN, SEL, CT, STEM, REF, OSC;
    electrical x, qd;

    // thresholds at the gated supply vnom, and their supply coefficients
    parameter real vsph = 1.2 from (0:inf);
    parameter real vspl = 0.6 from (0:inf);
    parameter real vnom = 1.8 from (0:inf);
    parameter real ksph = 0.0;
    parameter real kspl = 0.0;
    // trigger-to-drive delay: time constant of the lag (its charge delay)
    parameter real td = 20e-9 from (0:inf);
    // drive path: header + driver + switch, up and down; header alone
    parameter real rup = 70 from (0:inf);
    parameter real rdn = 45 from (0:inf);
    parameter real rhdr = 25 from [0:inf);
    // supply: static current while enabled, driver's own switched capacitance
    parameter real iq = 7e-6 from [0:inf);
    parameter real cdyn = 0.0 from [0:inf);
    // CT discharge while disabled; OSC output resistance
    parameter real rdis = 800 from (0:inf);
    parameter real rosc = 2e3 from (0:inf);
    // numerical: bistable gain and time constant, decision width, logic width
    parameter real g = 2.0 from (1:inf);
    parameter real tau = 20e-12 from (0:inf);
    parameter real xw = 0.05 from (0:inf);
    parameter real vlw = 0.02 from (0:inf);
    parameter real gn = 1e-3 from (0:inf);
    parameter real tmax = 0 from [0:inf);

    real en, sel, vdd, vddi, vh, vl, u, xf, k, q, iup_s, iup_r, idn_s, idn_r, oh, dq;

    analog begin
        if (tmax > 0) $bound_step(tmax);
        vdd = V(VDD, VSS);
        en = 0.5*(1 + tanh((V(EN, VSS) - 0.5*vdd)/vlw));
        sel = 0.5*(1 + tanh((V(SEL, VSS) - 0.5*vdd)/vlw));

        // drive: switched conductances to the selected pad
        iup_s = en*sel*V(qd)*V(VDD, STEM)/rup;
        idn_s = en*sel*(1 - V(qd))*V(STEM, VSS)/rdn;
        iup_r = en*(1 - sel)*V(qd)*V(VDD, REF)/rup;
        idn_r = en*(1 - sel)*(1 - V(qd))*V(REF, VSS)/rdn;
        I(VDD, STEM) <+ iup_s;
        I(STEM, VSS) <+ idn_s;
        I(VDD, REF) <+ iup_r;
        I(REF, VSS) <+ idn_r;

        // thresholds on the gated supply
        vddi = vdd - rhdr*(iup_s + iup_r + iq*en);
        vh = vsph + ksph*(vddi - vnom);
        vl = vspl + kspl*(vddi - vnom);

        // bistable trigger, folds at u = +-1
        u = (V(CT, VSS) - 0.5*(vh + vl))/(0.5*(vh - vl));
        xf = sqrt(1 - 1/g);
        k = xf - atanh(xf)/g;
        I(x) <+ gn*ddt(tau*V(x));
        I(x) <+ -gn*(tanh(g*(V(x) - k*u)) - V(x));

        // decision and trigger-to-drive lag
        q = 0.5*(1 + tanh(V(x)/xw));
        I(qd) <+ gn*ddt(td*V(qd));
        I(qd) <+ -gn*(q - V(qd));

        // CT discharge while disabled
        I(CT, VSS) <+ (1 - en)*V(CT, VSS)/rdis;

        // supply: static current and the driver's own charge on rising edges
        dq = (q - V(qd))/td;
        I(VDD, VSS) <+ en*(iq + cdyn*vdd*0.5*(dq + abs(dq)));

        // OSC in phase with the drive, high while disabled
        oh = 1 - en*(1 - V(qd));
        I(VDD, OSC) <+ oh*V(VDD, OSC)/rosc;
        I(OSC, VSS) <+ (1 - oh)*V(OSC, VSS)/rosc;
    end
endmodule
