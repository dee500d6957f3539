// ARONA calibrated LNA two-port
`include "constants.vams"
`include "disciplines.vams"

module arona_lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical gate, sense, pole;

    // input admittance: matching conductance, and the capacitance with its loss
    parameter real gin = 20m from (0:inf);
    parameter real cin = 1p from [0:inf);
    parameter real rcin = 10 from (0:inf);

    // transconductance with one pole into the output admittance
    parameter real gm = 1 from [0:inf);
    parameter real fpole = 1G from (0:inf);
    parameter real rout = 10 from (0:inf);
    parameter real cout = 0 from [0:inf);

    // input-referred white noise: voltage at the sensing gates, current at the pin
    parameter real vnoise = 0.5n from [0:inf);
    parameter real inoise = 10p from [0:inf);

    // small series resistance that turns the noise voltage into a current source
    parameter real rsense = 1m from (0:inf);

    analog begin
        // input admittance and shunt noise current
        I(rfin) <+ gin * V(rfin);
        I(rfin, gate) <+ V(rfin, gate) / rcin;
        I(gate) <+ cin * ddt(V(gate));
        I(rfin) <+ white_noise(inoise * inoise, "inoise");

        // noise voltage in series with the sensing gates, which draw no current
        I(rfin, sense) <+ V(rfin, sense) / rsense;
        I(rfin, sense) <+ white_noise(vnoise * vnoise / (rsense * rsense), "vnoise");

        // one pole, unit gain
        I(pole) <+ V(pole) - V(sense) + ddt(V(pole)) / (`M_TWO_PI * fpole);

        // transconductance into the output, inverting
        I(rfout) <+ gm * V(pole) + V(rfout) / rout + cout * ddt(V(rfout));
    end
endmodule
