# lvlshift: fdiv pulse lost at the slow corner once wire loads were added

Failure: with estimated wire loads on every net, the divider bench at the slow corner
(-40 and 27 C) printed moduli_failed = 17, with fdiv stuck after power-up. A deck of the
level shifter alone (a CML pulse of one input period every 25 at fd, an 875 MHz clock at
ck) lost every fdiv pulse at ss, -40 and 27 C, and passed them without the wire loads. The
divider had two more faults at that corner (notes tspc23-lean-cell and
divider-mod-loop-slow).

Cause: fdiv's channel must pass cell 1's mod out, a pulse of one input period (0.29 ns at
3.5 GHz), through the NMOS pair with a PMOS mirror load and two small inverters. A deck of
the level shifter alone at ss, -40 C showed the pair's output fdb above 0.5 V for 0.28 ns
in both cases, but with the 3 fF loads on the inverter nets the first inverter never
switched (fdr stayed at 0.01 V). The pair's low level is its tail node, which runs from
0.17 V (ss, -40 C) to 0.5 V (ff, 125 C), so an inverter skewed to a lower threshold passed
the pulse at ss and stuck high at ff, 125 C.

Fix: tail 200 uA (twice the reference) and a mirror gain of 2 (xpf2 4 um against xpf1
2 um), so fdb rises to 1.0 V or more within the pulse while its rest level stays at the
tail node; the inverters keep their balanced sizes. The level shifter alone then passed
every pulse at ss, tt and ff, -40, 27 and 125 C, with fdb at rest 0.25 to 0.61 V, at its
peak 0.96 to 1.16 V, and fdiv high 1.5 to 3.0 ns. The cost is 0.1 mW from vdd.
