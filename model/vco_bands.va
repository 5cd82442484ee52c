// banded behavioural oscillator

`include "disciplines.vams"
`include "constants.vams"

module vco_bands(vtune, b0, b1, b2, fine, out);
    input vtune, b0, b1, b2, fine;
    output out;
    electrical vtune, b0, b1, b2, fine, out;
    electrical phase;

    // preset levels and each band's frequency at them
    parameter real v_lo = 0.25;
    parameter real v_mid = 0.29;
    parameter real v_hi = 0.33;
    parameter real f_lo0 = 3.4e9, f_mid0 = 4.1e9, f_hi0 = 4.7e9;
    parameter real f_lo1 = 2.7e9, f_mid1 = 3.3e9, f_hi1 = 3.8e9;
    parameter real f_lo2 = 2.2e9, f_mid2 = 2.6e9, f_hi2 = 3.1e9;
    parameter real f_lo3 = 1.9e9, f_mid3 = 2.2e9, f_hi3 = 2.6e9;
    parameter real f_lo4 = 1.5e9, f_mid4 = 1.8e9, f_hi4 = 2.1e9;
    parameter real f_lo5 = 1.3e9, f_mid5 = 1.6e9, f_hi5 = 1.9e9;
    parameter real f_lo6 = 1.2e9, f_mid6 = 1.4e9, f_hi6 = 1.7e9;
    parameter real f_lo7 = 1.1e9, f_mid7 = 1.3e9, f_hi7 = 1.5e9;
    parameter real v_min = 0.2;
    parameter real v_max = 0.38;
    parameter real f_floor = 0.2e9 from (0:inf);
    parameter real scale = 1.0 from (0:inf);
    parameter real f_hold = 0 from [0:inf);

    parameter real phase0 = -0.25;
    parameter real amplitude = 0.35 from (0:inf);
    parameter real sharpness = 3.0 from (0:inf);
    parameter real threshold = 0.5;
    parameter real step_min = 100e-15 from (0:inf);
    parameter real step_max = 100e-12 from (0:inf);
    parameter real cycle_steps = 5 from (2:inf);

    real code, f_lo, f_mid, f_hi, x, frequency, cycle, wave, lead;
    integer band;

    analog begin
        // band from the bridged bits
        code = (V(b0) > threshold ? 1 : 0) + (V(b1) > threshold ? 2 : 0) + (V(b2) > threshold ? 4 : 0);
        band = code;
        case (band)
            0: begin f_lo = f_lo0; f_mid = f_mid0; f_hi = f_hi0; end
            1: begin f_lo = f_lo1; f_mid = f_mid1; f_hi = f_hi1; end
            2: begin f_lo = f_lo2; f_mid = f_mid2; f_hi = f_hi2; end
            3: begin f_lo = f_lo3; f_mid = f_mid3; f_hi = f_hi3; end
            4: begin f_lo = f_lo4; f_mid = f_mid4; f_hi = f_hi4; end
            5: begin f_lo = f_lo5; f_mid = f_mid5; f_hi = f_hi5; end
            6: begin f_lo = f_lo6; f_mid = f_mid6; f_hi = f_hi6; end
            default: begin f_lo = f_lo7; f_mid = f_mid7; f_hi = f_hi7; end
        endcase

        // parabola through the three levels, held at the ends of the measured tuning range
        x = min(max(V(vtune), v_min), v_max);
        frequency = f_lo*(x - v_mid)*(x - v_hi)/((v_lo - v_mid)*(v_lo - v_hi))
                  + f_mid*(x - v_lo)*(x - v_hi)/((v_mid - v_lo)*(v_mid - v_hi))
                  + f_hi*(x - v_lo)*(x - v_mid)/((v_hi - v_lo)*(v_hi - v_mid));
        frequency = scale*max(frequency, f_floor);
        if (f_hold > 0)
            frequency = f_hold;

        // Add the starting phase outside the integral, because OpenVAF's idt restarts from zero.
        V(phase) <+ phase0 + idt(frequency, 0);
        cycle = V(phase);
        wave = sin(2*`M_PI*cycle);
        V(out) <+ amplitude*tanh(sharpness*wave)/tanh(sharpness);

        // Halve the step on the way into a rising zero crossing while fine is high, so that the
        // bridge on out fires within step_min of the edge that times the divided clock and of the
        // two before it. The divider merely counts the other edges, which take cycle_steps steps
        // a cycle.
        lead = min(step_max, 1/(cycle_steps*frequency));
        if (V(fine) > threshold && wave < 0 && cos(2*`M_PI*cycle) > 0)
            lead = 0.5*abs(wave)/(2*`M_PI*frequency + 1.0);
        $bound_step(min(step_max, max(step_min, lead)));
    end
endmodule
