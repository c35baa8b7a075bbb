* Behavioural oscillator for the loop bench's first closure (benches only; never a leaf).
* Same ports as the transistor vco. f = f_band0 + fstep * band + kvco * (vctrl - vmid).
* The phase is integrated as the excess over fnom (cycles), so the integrator's node stays
* small and its tolerance does not eat the 1 ppm the loop bench resolves. It is held at zero
* for the operating point (time = 0).
.subckt vco outp outn vctrl b0 b1 b2 b3 b4 en vbias ibias vdd33 vss
+ fnom=3.125e9 fband0=2.8e9 fstep=20e6 kvco=100e6 vmid=0.6
bcode code vss v = (v(b0)>0.6) + 2*(v(b1)>0.6) + 4*(v(b2)>0.6) + 8*(v(b3)>0.6) + 16*(v(b4)>0.6)
bph vss ph i = (time > 0) * (fband0 + fstep*v(code) + kvco*(v(vctrl)-vmid) - fnom)
cph ph vss 1
rph ph vss 1e15
bop outp vss v = v(vdd33) - 0.15 + 0.3*sin(2*pi*(fnom*time + v(ph)))
bon outn vss v = v(vdd33) - 0.15 - 0.3*sin(2*pi*(fnom*time + v(ph)))
ribias ibias vss 10k
rvbias vbias vss 1meg
.ends vco
