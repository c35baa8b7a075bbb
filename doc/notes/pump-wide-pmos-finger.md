# pump: a 40 um single-finger PMOS switch dropped 250 mV

Failure: at the slow corner's process at -40 C the up source's drain sat at 0.853 V with
vctrl at 0.6 V and 187 uA flowing: 0.25 V across the steering switch (40u/0.13u lv PMOS,
gate at 0 V), which eats the up source's headroom at the top of the window.

Cause: the kit's lv PMOS model gives a wide single finger far less current than the same
width in fingers: at Vsd 0.25 V, Vsg 0.85 V, ss, -40 C, 0.17 mA with ng=1 and 1.26 mA with
ng=8 (deck of the device alone). The NMOS of the same drawing showed no such loss.

Fix: every wide PMOS switch of the pump is drawn in fingers of 5 um (ng=8 for the 40 um
steering switches, ng=2 for the 10 um force and bleed switches).
