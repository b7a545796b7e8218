`include "constants.vams"
`include "disciplines.vams"

module div_behav(theta, rst_b, div_clk);
    input theta, rst_b;
    output div_clk;
    electrical theta, rst_b, div_clk;

    parameter real f0 = 5e9 from (0:inf);
    parameter real ratio = 32 from (0:inf);
    parameter real sharpness = 60 from (0:inf);
    parameter real phi0 = -`M_PI_2;
    parameter real delay = 0 from [0:inf);
    parameter real vdd = 1.2 from (0:inf);

    real held, lag, phase;

    analog begin
        // reset gate, steep enough to settle inside one input cycle
        held = 0.5 * (1 - tanh(40 * (V(rst_b) / vdd - 0.5)));

        // Only the phase that passes during reset is integrated, so the integral stays bounded once reset is released.
        lag = idt(held * (`M_TWO_PI * f0 + ddt(V(theta))), 0);

        // The delay is applied to first order in the phase, theta(t - delay) = theta - delay * dtheta/dt,
        // because absdelay is not continuous-time in OpenVAF. The loop's bandwidth times the delay is about 0.01.
        phase = `M_TWO_PI * f0 * ($abstime - delay) + V(theta) - delay * ddt(V(theta)) - lag;

        V(div_clk) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(phase / ratio + phi0)));
    end
endmodule
