`include "constants.vams"
`include "disciplines.vams"

module diecoa(INP, INN, OUTP, OUTN, VCM, IREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VDD, VSS);
    inout INP, INN, OUTP, OUTN, VCM, IREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VDD, VSS;
    electrical INP, INN, OUTP, OUTN, VCM, IREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VDD, VSS;
    electrical wake, mirror, ap, an, fbp, fbn;

    // input stage
    parameter real rin = 400 from (0:inf);
    parameter real ioffset = 0;
    parameter real itrim = 40e-9;

    // mirrors and node a
    parameter real fmirror = 10e6 from (0:inf);
    parameter real ka = 1 from (0:inf);
    parameter real ra = 300e6 from (0:inf);
    parameter real ca = 12e-12 from (0:inf);

    // output stage
    parameter real gmo = 0.2e-3 from (0:inf);
    parameter real ilim = 20e-6 from (0:inf);
    parameter real rout = 1e6 from (0:inf);

    // feedback network
    parameter real r2 = 76e3 from (0:inf);
    parameter real r1 = 24.6e3 from (0:inf);

    // bias and supply
    parameter real tau = 50e-9 from (0:inf);
    parameter real idd = 155e-6 from [0:inf);
    parameter real ipd = 3e-9 from [0:inf);
    parameter real iref = 5e-6 from [0:inf);
    parameter real viref = 0.8 from (0:inf);

    // the mirror node carries the error current as a voltage across rscale, clear of vntol
    localparam real rscale = 1e6;
    localparam real vsmooth = 0.05;
    localparam real gleak = 1e-12;

    real half, awake, code, error, sensed, drive, out;

    analog begin
        half = 0.5 * V(VDD, VSS);

        // wake-up
        awake = 0.5 * (1 + tanh((V(EN, VSS) - half) / vsmooth));
        I(wake, VSS) <+ V(wake, VSS) - awake;
        I(wake, VSS) <+ ddt(tau * V(wake, VSS));

        // trim code
        code = 0.5 * (1 + tanh((V(TRIM0, VSS) - half) / vsmooth))
             + 1.0 * (1 + tanh((V(TRIM1, VSS) - half) / vsmooth))
             + 2.0 * (1 + tanh((V(TRIM2, VSS) - half) / vsmooth))
             + 4.0 * (1 + tanh((V(TRIM3, VSS) - half) / vsmooth))
             + 8.0 * (1 + tanh((V(TRIM4, VSS) - half) / vsmooth))
             + 16.0 * (1 + tanh((V(TRIM5, VSS) - half) / vsmooth));

        // regulated inputs
        I(INP, VCM) <+ V(INP, VCM) / rin;
        I(INN, VCM) <+ V(INN, VCM) / rin;
        error = (V(INP, VCM) - V(INN, VCM)) / rin + V(wake, VSS) * (ioffset + itrim * (code - 31.5));

        // mirror pole
        I(mirror, VSS) <+ V(mirror, VSS) / rscale - error;
        I(mirror, VSS) <+ ddt(V(mirror, VSS)) / (`M_TWO_PI * fmirror * rscale);
        sensed = V(mirror, VSS) / rscale;

        // node a, held at rest while EN is low
        // the hold follows EN itself, as the precharge switches do, because a hold released with the
        // bias state bleeds node a for microseconds after wake-up
        drive = 0.5 * ka * sensed;
        I(ap, VSS) <+ V(ap, VSS) / ra + ddt(ca * V(ap, VSS)) - drive;
        I(an, VSS) <+ V(an, VSS) / ra + ddt(ca * V(an, VSS)) + drive;
        I(ap, VSS) <+ (1 - awake) * ca / tau * V(ap, VSS);
        I(an, VSS) <+ (1 - awake) * ca / tau * V(an, VSS);

        // floating current sources: equal currents out of each output and into its feedback terminal
        out = V(wake, VSS) * ilim * tanh(gmo * V(ap, an) / (2 * ilim));
        I(VSS, OUTP) <+ out;
        I(VSS, OUTN) <+ -out;
        I(fbp, VSS) <+ out;
        I(fbn, VSS) <+ -out;
        I(OUTP, OUTN) <+ V(OUTP, OUTN) / rout;

        // rsil network
        I(fbp, INP) <+ V(fbp, INP) / r2;
        I(fbn, INN) <+ V(fbn, INN) / r2;
        I(fbp, fbn) <+ V(fbp, fbn) / (2 * r1);

        // supply and reference
        I(VDD, VSS) <+ ipd + (idd - ipd) * V(wake, VSS);
        I(IREF, VSS) <+ (V(wake, VSS) * iref / viref + gleak) * V(IREF, VSS);
    end
endmodule
