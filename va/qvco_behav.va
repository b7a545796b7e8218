`include "constants.vams"
`include "disciplines.vams"

module qvco_behav(vtune, i_p, i_n, q_p, q_n, theta);
    inout vtune;
    output i_p, i_n, q_p, q_n, theta;
    electrical vtune, i_p, i_n, q_p, q_n, theta;

    parameter real f0 = 5e9 from (0:inf);
    parameter real kvco = 200e6;
    parameter real v0 = 0.6;
    parameter real cvtune = 0 from [0:inf);
    parameter real amplitude = 0.6 from [0:inf);
    parameter real vcm = 0.9;

    real excess, phase;

    analog begin
        // varactor charge seen at the tuning port
        I(vtune) <+ cvtune * ddt(V(vtune));

        // only the excess phase is integrated, because node tolerances are relative and 2 pi f0 t grows without bound
        excess = idt(`M_TWO_PI * kvco * (V(vtune) - v0), 0);
        phase = `M_TWO_PI * f0 * $abstime + excess;

        // i leads q by a quarter cycle
        V(i_p) <+ vcm + 0.5 * amplitude * cos(phase);
        V(i_n) <+ vcm - 0.5 * amplitude * cos(phase);
        V(q_p) <+ vcm + 0.5 * amplitude * sin(phase);
        V(q_n) <+ vcm - 0.5 * amplitude * sin(phase);

        V(theta) <+ excess;
    end
endmodule
