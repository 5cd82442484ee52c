* ideal LC oscillator for the ISF extractor

* The van der Pol conductance g1 - g3*v^2 meets the tank loss at an amplitude of exactly 1 V, and its
* excess over the loss is 1.6% of the tank admittance, so the tank swings as a sinusoid whose ISF is
* -sin(theta) for v = cos(theta). Run it with uic, so that it starts at its amplitude.
.param cap=1n ind={1/((2*3.14159265358979*1meg)**2*cap)} loss=10k g1=2e-4 g3={4*(g1-1/loss)/3}

Ctank tank 0 {cap} ic=1
Ltank tank 0 {ind} ic=0
Rloss tank 0 {loss}
Bneg 0 tank i={g1*v(tank) - g3*v(tank)*v(tank)*v(tank)}

.end
