* Behavioural current-steering pump for the loop bench's first closure (benches only).
* Icp = 12.5 uA x (code + 1); up sources into vctrl, dn sinks; the bleed sinks Icp/4; the force
* buffer is 100 Ohm to vforce on vctrl and vc2.
.subckt cp up upb dn dnb vctrl vc2 icp0 icp1 icp2 icp3 icp4 icp5 bleed_en force_en vforce iref vdd vss
bcode code vss v = (v(icp0)>0.6) + 2*(v(icp1)>0.6) + 4*(v(icp2)>0.6) + 8*(v(icp3)>0.6)
+ + 16*(v(icp4)>0.6) + 32*(v(icp5)>0.6)
bpump vss vctrl i = 12.5e-6*(1+v(code))*(0.5*(1+tanh(40*(v(up)-0.6))) - 0.5*(1+tanh(40*(v(dn)-0.6)))
+ - 0.25*0.5*(1+tanh(40*(v(bleed_en)-0.6))))
bf1 vss vctrl i = (v(vforce)-v(vctrl))/100*0.5*(1+tanh(40*(v(force_en)-0.6)))
bf2 vss vc2 i = (v(vforce)-v(vc2))/100*0.5*(1+tanh(40*(v(force_en)-0.6)))
riref iref vss 10k
.ends cp
