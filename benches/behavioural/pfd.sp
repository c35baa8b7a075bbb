* Behavioural tri-state PFD for the loop bench's first closure (benches only; never a leaf).
* Two XSPICE flip-flops and an AND whose reset path takes 150 ps, as the kit-cell PFD's.
.subckt pfd ref div up upb dn dnb vdd vss
ain [ref div vdd] [refd divd one] pfd_a2d
.model pfd_a2d adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12
aup one refd null rst upd upbd pfd_ff
adn one divd null rst dnd dnbd pfd_ff
.model pfd_ff d_dff clk_delay=40e-12 reset_delay=40e-12
aand [upd dnd] rst pfd_and
.model pfd_and d_and rise_delay=150e-12 fall_delay=50e-12
aout [upd upbd dnd dnbd] [up upb dn dnb] pfd_d2a
.model pfd_d2a dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p
.ends pfd
