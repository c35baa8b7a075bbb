* Ideal divider by n for the pump bench (benches only; never a leaf).
* The oscillator's phase is n x fref x time plus its excess ph (cycles), so the divided phase is
* fref x time + ph / n; div rises where that phase passes a whole number. tanh(100 sin) makes
* a 0 to vdd square whose edges last about 30 ps.
.subckt pump_div ph div vdd vss n=25 fref=125e6
bdiv div vss v = v(vdd)*0.5*(1 + tanh(100*sin(2*pi*(fref*time + v(ph)/n))))
.ends pump_div
