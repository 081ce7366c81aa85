`include "constants.vams"
`include "disciplines.vams"

module sauref(avdd, avss, range, range12, trim0, trim1, trim2, trim3, trim4, trim5, vref);
    inout avdd, avss, range, range12, trim0, trim1, trim2, trim3, trim4, trim5, vref;
    electrical avdd, avss, range, range12, trim0, trim1, trim2, trim3, trim4, trim5, vref;

    // supply term states: loop poles, closed-loop resonance, tap filter, buffer feed-through
    electrical npole1, npole2, nloop, nslope, ntap, nfeed;

    // core, Q1 and the rppd unit
    parameter real tnom = 300.15 from (0:inf);
    parameter real vg0 = 1.17 from (0:inf);
    parameter real vbe0 = 0.65 from (0:inf);
    parameter real xti = 3.0;
    parameter real ratio = 8 from (1:inf);
    parameter real r1 = 197e3 from (0:inf);
    parameter real r0 = 24e3 from (0:inf);
    parameter real tc1 = 0;
    parameter real tc2 = 0;

    // iref leg and string
    parameter real mirror = 0.9475 from (0:inf);
    parameter real rstring = 240e3 from (0:inf);
    parameter real tap06 = 0.5 from (0:inf);
    parameter real tap09 = 0.75 from (0:inf);
    parameter real tap12 = 1.0 from (0:inf);

    // level shifters
    parameter real vth = 0.6;
    parameter real vth12 = 0.6;
    parameter real vtrim = 0.6;
    parameter real vwidth = 0.01 from (0:inf);

    // trim legs as fractions of iref at tnom, weight5 the sign copy drawn out of the string
    parameter real weight0 = 0.0014 from [0:inf);
    parameter real weight1 = 0.0028 from [0:inf);
    parameter real weight2 = 0.0056 from [0:inf);
    parameter real weight3 = 0.0112 from [0:inf);
    parameter real weight4 = 0.0224 from [0:inf);
    parameter real weight5 = 0.0448 from [0:inf);
    parameter real weighttc = 0;

    // buffer
    parameter real offset06 = 0;
    parameter real offset09 = 0;
    parameter real offset12 = 0;
    parameter real offset06tc = 0;
    parameter real offset09tc = 0;
    parameter real offset12tc = 0;
    parameter real rout = 10 from (0:inf);

    // supply rejection
    parameter real vnom = 3.3 from (0:inf);
    parameter real psrr06 = 1e-4;
    parameter real psrr09 = 1e-4;
    parameter real psrr12 = 1e-4;
    parameter real fpole1 = 1.5e3 from (0:inf);
    parameter real sign1 = -1 from [-1:1];
    parameter real fpole2 = 50e3 from (0:inf);
    parameter real sign2 = -1 from [-1:1];
    parameter real floop = 300e3 from (0:inf);
    parameter real qloop = 0.7 from (0:inf);
    parameter real ftap06 = 550e3 from (0:inf);
    parameter real ftap09 = 370e3 from (0:inf);
    parameter real ftap12 = 280e3 from (0:inf);
    parameter real psrrhf06 = 0;
    parameter real psrrhf09 = 0;
    parameter real psrrhf12 = 0;
    parameter real fhf = 4e6 from (0:inf);

    real temp, dtemp, vt, vbe, rho, icore, trim, iref, vtop;
    real select, upper, tap, offset, psrr, psrrhf, wtap, supply;

    analog function real level;
        input voltage, threshold, width;
        real voltage, threshold, width;
        level = 0.5*(1 + tanh((voltage - threshold)/width));
    endfunction

    // range picks 0.6 V or 0.9 V, and range12 overrides it with 1.2 V
    analog function real pick;
        input value06, value09, value12, select, upper;
        real value06, value09, value12, select, upper;
        pick = (1 - upper)*(value06 + (value09 - value06)*select) + upper*value12;
    endfunction

    analog begin
        temp = $temperature;
        dtemp = temp - tnom;
        vt = `P_K*temp/`P_Q;

        // bandgap core
        vbe = vg0 - (vg0 - vbe0)*temp/tnom - xti*vt*ln(temp/tnom);
        rho = 1 + tc1*dtemp + tc2*dtemp*dtemp;
        icore = vbe/(r1*rho) + vt*ln(ratio)/(r0*rho);

        // trim, two's complement with trim5 the sign
        trim = weight0*level(V(trim0, avss), vtrim, vwidth) + weight1*level(V(trim1, avss), vtrim, vwidth)
            + weight2*level(V(trim2, avss), vtrim, vwidth) + weight3*level(V(trim3, avss), vtrim, vwidth)
            + weight4*level(V(trim4, avss), vtrim, vwidth) - weight5*level(V(trim5, avss), vtrim, vwidth);
        trim = trim*(1 + weighttc*dtemp);

        // string and tap, rho cancels against the core resistors
        iref = mirror*icore*(1 + trim);
        vtop = iref*rstring*rho;
        select = level(V(range, avss), vth, vwidth);
        upper = level(V(range12, avss), vth12, vwidth);
        tap = pick(tap06, tap09, tap12, select, upper);
        offset = pick(offset06 + offset06tc*dtemp, offset09 + offset09tc*dtemp, offset12 + offset12tc*dtemp, select, upper);
        psrr = pick(psrr06, psrr09, psrr12, select, upper);
        psrrhf = pick(psrrhf06, psrrhf09, psrrhf12, select, upper);
        wtap = `M_TWO_PI*pick(ftap06, ftap09, ftap12, select, upper);

        // each pole of the loop gain is a zero of the supply gain, until the loop's crossover
        supply = V(avdd, avss) - vnom;
        I(npole1) <+ V(npole1) - supply - sign1*ddt(supply)/(`M_TWO_PI*fpole1);
        I(npole2) <+ V(npole2) - V(npole1) - sign2*ddt(V(npole1))/(`M_TWO_PI*fpole2);
        I(nslope) <+ V(nslope) - ddt(V(nloop))/(`M_TWO_PI*floop);
        I(nloop) <+ V(nloop) + V(nslope)/qloop + ddt(V(nslope))/(`M_TWO_PI*floop) - V(npole2);
        I(nfeed) <+ V(nfeed) + (ddt(V(nfeed)) - ddt(supply))/(`M_TWO_PI*fhf);

        // tap voltage and its filter
        I(ntap) <+ V(ntap) - tap*vtop - psrr*V(nloop) + ddt(V(ntap))/wtap;

        // buffer
        I(vref, avss) <+ (V(vref, avss) - V(ntap) - offset - psrrhf*V(nfeed))/rout;
    end
endmodule
