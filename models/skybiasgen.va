// skybiasgen behavioural model

`include "disciplines.vams"
`include "constants.vams"

module skybiasgen_va(VDD, VSS, PD, IOUT0, IOUT1, IOUT2, IOUT3);
    inout VDD, VSS, PD, IOUT0, IOUT1, IOUT2, IOUT3;
    electrical VDD, VSS, PD, IOUT0, IOUT1, IOUT2, IOUT3;
    electrical wake;

    // Output current at T0 and its temperature law
    parameter real i0 = 10e-6 from (0:inf);
    parameter real a1 = 0.0;
    parameter real a2 = 0.0;
    parameter real a3 = 0.0;
    parameter real t0 = 27.0;

    // Wake-up time constant and the PD input
    parameter real tau = 100e-9 from (0:inf);
    parameter real vslope = 0.02 from (0:inf);

    // Supply current less the outputs, awake and powered down
    parameter real iactive = 38e-6 from [0:inf);
    parameter real ipd = 70e-9 from [0:inf);

    real dt, enable, iout;

    analog begin
        dt = $temperature - `P_CELSIUS0 - t0;

        // PD is active high, so the enable falls as PD rises through VDD/2
        enable = 1.0 / (1.0 + exp((V(PD, VSS) - V(VDD, VSS) / 2.0) / vslope));

        // First-order wake state, tau dx/dt = enable - x
        I(wake) <+ ddt(tau * V(wake));
        I(wake) <+ V(wake) - enable;

        iout = V(wake) * i0 * (1.0 + a1 * dt + a2 * dt * dt + a3 * dt * dt * dt);
        I(VDD, IOUT0) <+ iout;
        I(VDD, IOUT1) <+ iout;
        I(VDD, IOUT2) <+ iout;
        I(VDD, IOUT3) <+ iout;
        I(VDD, VSS) <+ iactive * V(wake) + ipd;
    end
endmodule
