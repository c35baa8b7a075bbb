# lvlshift: fdiv lost at ss, -40 C (comparator tail starved)

Failure: signoff's divider bench at the slow corner and -40 C (signoff sim, 20 December)
ended without a figure: fdiv rose once at power-up and never fell ("no whole high pulse in
the record"), while cells 2 to 5 kept dividing (cell 3's mod out toggled 102 times).

Cause: the CML-to-CMOS channels divided the follower's output (vdd33 - 0.15 V - Vbe) by
0.32 to about 0.75 V common mode at tt; at ss, -40 C (vdd33 3.135 V, Vbe larger, NMOS
thresholds higher) it fell to 0.63 V and the lv NMOS pair's tail node sat at 0.05 V, so the
tail mirror was in triode and the pair had almost no current. The clock channel (a steady
square wave) still passed, 0.48 ns late; the fdiv channel's pulse of one VCO period
(0.29 ns) did not.

Fix: divider ratio 0.42 (R1 21 kOhm, R2 15.2 kOhm, C1 36 fF, C2 45 fF plus the gate) and
input pairs 4 um wide. A deck of the level shifter alone (CML pulse of one VCO period every
25 at fd, an 875 MHz clock at ck) then gave the tail node 0.21 V at ss, -40 C (0.34 to
0.54 V elsewhere), the divided common mode 0.84 to 1.05 V, and a stretched fdiv high for
1.33 ns (ff, -40 C) to 2.41 ns (ss, 125 C) at every corner with -40, 27 and 125 C.
