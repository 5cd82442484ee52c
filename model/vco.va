// behavioural oscillator

`include "disciplines.vams"
`include "constants.vams"

module vco(vctrl, out);
    input vctrl;
    output out;
    electrical vctrl, out;
    electrical phase;

    parameter real f0 = 3.6e9 from (0:inf);
    parameter real kvco = 3e9;
    parameter real kvco2 = 0;
    parameter real v0 = 0.35;
    parameter real phase0 = -0.25;
    parameter real amplitude = 0.35 from (0:inf);
    parameter real sharpness = 3.0 from (0:inf);
    parameter real step_min = 10e-15 from (0:inf);
    parameter real step_max = 20e-12 from (0:inf);

    real frequency, wave, lead;
    real offset;

    analog begin
        offset = V(vctrl) - v0;
        frequency = f0 + kvco*offset + kvco2*offset*offset;

        // Add the starting phase outside the integral, because OpenVAF's idt restarts
        // from zero in transient whatever initial condition it is given.
        V(phase) <+ phase0 + idt(frequency, 0);

        // shape the output
        wave = sin(2*`M_PI*V(phase));
        V(out) <+ amplitude*tanh(sharpness*wave)/tanh(sharpness);

        // Halve the step on the way into every rising zero crossing, so that an adc_bridge
        // on out fires within step_min of the true edge instead of up to a whole step late.
        // Falling edges time nothing downstream and keep step_max.
        if (wave < 0 && cos(2*`M_PI*V(phase)) > 0)
            lead = 0.5*abs(wave)/(2*`M_PI*abs(frequency) + 1.0);
        else
            lead = step_max;
        $bound_step(min(step_max, max(step_min, lead)));
    end
endmodule
