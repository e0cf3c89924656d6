// ccia_amp: behavioural model of the amplifier around bridge_input
//
// A two-stage Miller amplifier with its demodulating chopper at the first
// stage's output, nodes E and F of Fig. 7 of "An Energy-Efficient
// 3.7-nV/sqrt(Hz) Bridge Readout IC With a Stable Bridge Offset Compensation
// Scheme" (Section III-A, "the paper" below); architecture of release 1,
// section 2. No noise, no supply current, no slew asymmetry.
//
//   inp, inn     inputs, the virtual grounds VGP and VGN
//   outp, outn   outputs VOP and VON, after the demodulator (baseband)
//   ch           chop phase, logic 0 / VDD: high, outp - outn = +A0 (inp - inn + vos);
//                low, outp - outn = -A0 (inp - inn + vos)
//   vdd, vss     supply; they set the output limits and the output common mode
//                and draw no current
//
// Hand figures at the defaults:
//   DC gain   A0 = gm1 r1 gm2 r2 = 6.7m x 10M x 2m x 12k = 1.608e6, 124.1 dB
//   GBW       gm1 / (2 pi cc) = 107 MHz (differential); phase margin 73 deg
//             as a unity-gain follower
//   with the block's C_in 10.19 pF, C_fb 101.8 fF and cin 1.3 pF the loop's
//   feedback factor is C_fb / (C_in + C_fb + cin) = 1 / 114, so the closed loop
//   crosses over near 0.94 MHz (tau 170 ns): it settles to 1e-6 in 2.3 us,
//   inside a 2.5 us chop phase
//   slew      itail / cc = 45 V/us (differential)

`include "constants.vams"
`include "disciplines.vams"

// ln(1 + exp(x)) without overflow: 0 far below zero, x far above, smooth between
`define softplus(x) (max((x), 0.0) + ln(1.0 + exp(-abs(x))))
// current of a soft limiter on voltage v: none inside [lo, hi], a conductance g
// beyond either end, joined over a knee of width w so that Newton converges
`define limiter(v, lo, hi, g, w) \
    ((g) * (w) * (`softplus(((v) - (hi)) / (w)) - `softplus(((lo) - (v)) / (w))))

module ccia_amp(inp, inn, outp, outn, ch, vdd, vss);
    inout inp, inn, outp, outn, ch, vdd, vss;
    electrical inp, inn, outp, outn, ch, vdd, vss;
    // first-stage outputs after the demodulator (Fig. 7, E and F), in volts from vss
    electrical ep, en;
    // between each Miller capacitor and its nulling resistor
    electrical zp, zn;

    // first stage: the chopped folded cascode (paper: about 6.7 mS)
    parameter real gm1 = 6.7e-3 from (0:inf);
    // its tail current bounds the stage's differential current (slewing)
    parameter real itail = 0.45e-3 from (0:inf);
    // its output resistance: gm1 r1 = 67000, 96.5 dB
    parameter real r1 = 10e6 from (0:inf);
    // second stage, common source with Miller capacitor: gm2 r2 = 24, 27.6 dB
    parameter real gm2 = 2e-3 from (0:inf);
    parameter real r2 = 12e3 from (0:inf);
    parameter real cc = 10e-12 from (0:inf);
    // nulling resistor in series with cc: at 1 / gm2 it moves the right-half-
    // plane zero gm2 / cc (32 MHz, below the GBW) to infinity, so that the
    // model is stable as a unity-gain follower too, not only in the 1/114 loop
    parameter real rz = 500 from (0:inf);
    // each output's own capacitance: second pole near gm2 / co = 320 MHz
    parameter real co = 1e-12 from [0:inf);
    // input pair's capacitance at each input, to vss (paper: 1.3 pF)
    parameter real cin = 1.3e-12 from [0:inf);
    // bias resistors from each input to vcmi (paper: in excess of 250 Mohm)
    parameter real rb = 1e9 from [250e6:inf);
    parameter real vcmi = 0.6;
    // common-mode feedback: current into E and F per volt of output CM error;
    // loop gain gcm r1 gm2 r2 = 24000 holds the CM at vdd / 2 less 1/24000 of
    // it (22 uV at 1.08 V)
    parameter real gcm = 100e-6 from (0:inf);
    // outputs stop this far short of either rail (design review R7)
    parameter real vmargin = 0.15 from [0:inf);
    // output limiter: a conductance that sets in over a knee of width wlim;
    // the gain is within 1 % of its own to 21 mV short of the limit, and an
    // overdriven output stops within 2 mV of it
    parameter real glim = 1.0 from (0:inf);
    parameter real wlim = 1.5e-3 from (0:inf);
    // E and F are held within +-elim of vss (20 mS beyond), as real nodes stay
    // within the rails, so that an overdriven amplifier recovers as a real one
    // does; in linear use they stay within 60 mV
    parameter real elim = 0.3 from (0:inf);
    // width of the demodulator's decision around vdd / 2
    parameter real wch = 0.02 from (0:inf);
    // the amplifier's own input offset, in series with inp behind the input
    // capacitance: the first stage sees V(inp, inn) + vos. The offset bench
    // sets it (1 mV) so that chopping has something to remove; 0 leaves the
    // closed-loop bench and the model's tests as they were
    parameter real vos = 0.0;

    real vid, id, s, vmid, vocm, icm, vhi, vlo;

    analog begin
        vmid = V(vdd, vss) / 2;
        vhi = V(vdd, vss) - vmargin;
        vlo = vmargin;

        // inputs: capacitance of the input pair and the bias resistors
        I(inp, vss) <+ cin * ddt(V(inp, vss)) + (V(inp, vss) - vcmi) / rb;
        I(inn, vss) <+ cin * ddt(V(inn, vss)) + (V(inn, vss) - vcmi) / rb;

        // first stage: differential current, gm1 at balance, itail at most
        vid = V(inp, inn) + vos;
        id = itail * tanh(gm1 * vid / itail);

        // demodulator: the stage's output current times +1 (ch high) or -1
        s = tanh((V(ch, vss) - vmid) / wch);

        // common-mode feedback: a high output CM pushes current into E and F,
        // which the inverting second stage turns into a lower output CM
        vocm = (V(outp, vss) + V(outn, vss)) / 2;
        icm = gcm * (vocm - vmid);

        // E and F: demodulated current (drawn from E when s id > 0, so that E
        // falls and outp rises), load r1, and the hold within +-elim
        I(ep, vss) <+ s * id / 2 - icm + V(ep, vss) / r1
                      + `limiter(V(ep, vss), -elim, elim, 20e-3, wlim);
        I(en, vss) <+ -s * id / 2 - icm + V(en, vss) / r1
                      + `limiter(V(en, vss), -elim, elim, 20e-3, wlim);

        // second stage: inverting transconductance, load r2 to vss (alone it
        // would sit at vss: only the CMFB holds vdd / 2), Miller capacitor
        // with its nulling resistor from E (F) to outp (outn), the output's
        // own capacitance
        I(outp, vss) <+ gm2 * V(ep, vss) + V(outp, vss) / r2 + co * ddt(V(outp, vss));
        I(outn, vss) <+ gm2 * V(en, vss) + V(outn, vss) / r2 + co * ddt(V(outn, vss));
        I(ep, zp) <+ V(ep, zp) / rz;
        I(en, zn) <+ V(en, zn) / rz;
        I(zp, outp) <+ cc * ddt(V(zp, outp));
        I(zn, outn) <+ cc * ddt(V(zn, outn));

        // output limits, vmargin inside either rail
        I(outp, vss) <+ `limiter(V(outp, vss), vlo, vhi, glim, wlim);
        I(outn, vss) <+ `limiter(V(outn, vss), vlo, vhi, glim, wlim);
    end
endmodule
