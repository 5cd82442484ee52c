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
    parameter integer divide = 1 from [1:inf);
    parameter integer fine_every = 1 from [1:inf);
    parameter integer fine_offset = 0;
    parameter real window = 0 from [0:inf);
    parameter real window_fall = -1;
    parameter real window_step = 4e-12 from (0:inf);

    real frequency, cycle, wave, lead, rate;
    real offset;
    integer next;

    analog begin
        offset = V(vctrl) - v0;
        frequency = f0 + kvco*offset + kvco2*offset*offset;

        // Add the starting phase outside the integral, because OpenVAF's idt restarts
        // from zero in transient whatever initial condition it is given.
        V(phase) <+ phase0 + idt(frequency, 0);

        // shape the output, divided by divide
        cycle = (V(phase) - fine_offset)/divide;
        rate = abs(frequency)/divide;
        wave = sin(2*`M_PI*cycle);
        V(out) <+ amplitude*tanh(sharpness*wave)/tanh(sharpness);

        // Halve the step on the way into a rising zero crossing, so that an adc_bridge on out
        // fires within step_min of the true edge instead of up to a whole step late. Only the
        // crossings at whole cycles k*fine_every get this, because a divider after the bridge
        // is timed by those edges alone and merely counts the others.
        next = floor(cycle) + 1;
        lead = step_max;
        if (wave < 0 && cos(2*`M_PI*cycle) > 0 && (next % fine_every + fine_every) % fine_every == 0)
            lead = 0.5*abs(wave)/(2*`M_PI*rate + 1.0);

        // Hold window_step for window after every rising crossing and window_fall (window when
        // negative) after every falling one, for transistor logic that the output clocks.
        if (cycle - floor(cycle) < window*rate)
            lead = min(lead, window_step);
        if (cycle - floor(cycle) >= 0.5
                && cycle - floor(cycle) - 0.5 < (window_fall < 0 ? window : window_fall)*rate)
            lead = min(lead, window_step);
        $bound_step(min(step_max, max(step_min, lead)));
    end
endmodule
