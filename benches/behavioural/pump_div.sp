* pump_div.sp: divider by n for the pump bench
* ==============================================================================

* The oscillator's phase is n fref t plus its excess ph (cycles), so the divided phase is
* fref t + ph / n; div rises where that phase passes a whole number. tanh(100 sin) gives a
* 0 to vdd square with edges of about 30 ps.
.subckt pump_div ph div vdd vss n=25 fref=125e6
bdiv div vss v = v(vdd)*0.5*(1 + tanh(100*sin(2*pi*(fref*time + v(ph)/n))))
.ends pump_div
