* pump_vco.sp: oscillator of fixed gain for the pump bench
* ==============================================================================

* ph is the excess phase in oscillator cycles, the integral of kvco (vctrl - vlock), so the
* integrator's node stays small; pump_div turns it into edges. Its input draws nothing: the
* bench loads vctrl with the oscillator's own tuning network.
.subckt pump_vco vctrl ph vss kvco=100e6 vlock=0.6
bph vss ph i = kvco*(v(vctrl)-vlock)
cph ph  vss 1
rph ph  vss 1e15
.ends pump_vco
