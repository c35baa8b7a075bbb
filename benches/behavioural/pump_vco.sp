* Ideal oscillator for the pump bench (benches only; never a leaf).
* A gain kvco (Hz/V) about the lock point: the oscillator runs at N x fref when vctrl = vlock.
* Its output is the excess phase ph in oscillator cycles (the integral of kvco (vctrl - vlock)),
* so the integrator's node stays small; the ideal divider (pump_div) turns it into edges.
* cin is the varactors' input capacitance on the filter's last node (about 1 pF: the filter's
* C3 of 1.2 pF includes it).
.subckt pump_vco vctrl ph vss kvco=100e6 vlock=0.6 cin=1p
bph vss ph i = kvco*(v(vctrl)-vlock)
cph ph vss 1
rph ph vss 1e15
cin vctrl vss {cin}
.ends pump_vco
