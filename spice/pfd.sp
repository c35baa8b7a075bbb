* pfd.sp: tri-state phase-frequency detector of kit flip-flops
* ==============================================================================

.subckt pfd ref div rst up upb dn dnb vdd vss

* ---- flip-flops and reset ----------------------------------------------------
* rst holds both flip-flops cleared while the force path holds vctrl. Released on the
* reference's falling edge, the first pair is that reference edge and the divider edge after it.
* Both outputs pulse for at least the reset path each cycle, so there is no dead zone
* (dn, the shorter, 515 ps at tt, 735 ps at slow, 370 ps at fast, on the pump in run B's PFD deck).
xfu   qu qun ref vdd rstb vdd vss sg13g2_dfrbp_1         $ up, clocked by ref
xfd   qd qdn div vdd rstb vdd vss sg13g2_dfrbp_1         $ down, clocked by div
xand  nr qu qd rst vdd vss sg13g2_a21oi_1                $ both high, or rst: reset request
xdly  rstb nr vdd vss sg13g2_dlygate4sd1_1                $ sets the minimum pulse width

* ---- output buffers ----------------------------------------------------------
* Q and Q_N through equal buffers, so each pair switches together; a brief overlap of the
* pump's current-steering switches is harmless.
xbu   up  qu  vdd vss sg13g2_buf_2                        $ 40 um of steering PMOS gates
xbub  upb qun vdd vss sg13g2_buf_2
xbd   dn  qd  vdd vss sg13g2_buf_2                        $ 20 um of steering NMOS gates
xbdb  dnb qdn vdd vss sg13g2_buf_2

* ---- estimated wire loads ----------------------------------------------------
cw_qu   qu   vss 4f
cw_qun  qun  vss 4f
cw_qd   qd   vss 4f
cw_qdn  qdn  vss 4f
cw_nr   nr   vss 3f
cw_rstb rstb vss 6f    $ to both flip-flops
cw_rst  rst  vss 5f    $ from the logic
cw_up   up   vss 8f    $ to the pump
cw_upb  upb  vss 8f
cw_dn   dn   vss 8f
cw_dnb  dnb  vss 8f
.ends pfd
