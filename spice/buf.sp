* buf.sp: CML output buffer into the serializer
* ==============================================================================

.subckt buf inp inn outp outn ibias vdd33 vss

* ---- input pair --------------------------------------------------------------
* The pair takes the oscillator's outputs (common mode vdd33 - 0.15 V) straight on its
* bases. A follower in front would put the emitters 0.85 V lower and the off device's Vce
* over 1.4 V.
* The kit draws one mismatch value an instance whatever its Nx, so each side is four
* one-emitter devices: the offset then averages as a four-emitter device's does.
xq1a  outn  inp   e    vss   npn13G2 Nx=1              $ 1.5 mA each at the peak, under ICMAX
xq1b  outn  inp   e    vss   npn13G2 Nx=1
xq1c  outn  inp   e    vss   npn13G2 Nx=1
xq1d  outn  inp   e    vss   npn13G2 Nx=1
xq2a  outp  inn   e    vss   npn13G2 Nx=1
xq2b  outp  inn   e    vss   npn13G2 Nx=1
xq2c  outp  inn   e    vss   npn13G2 Nx=1
xq2d  outp  inn   e    vss   npn13G2 Nx=1

* ---- loads -------------------------------------------------------------------
xrl1  vdd33 outn  vss        rppd w=10u l=2.3u         $ 60 Ohm: 0.36 V a side, pole at 13 GHz with 150 fF and the pair
xrl2  vdd33 outp  vss        rppd w=10u l=2.3u

* ---- tail --------------------------------------------------------------------
xmd   ibias ibias vss  vss   sg13_hv_nmos w=2u l=1u    $ diode for the bias block's 50 uA, L = 1 um for matching
xrf   ibias gt    vss        rppd w=0.5u l=95u         $ 50 kOhm, with xcf a 2.3 MHz pole on the reference's noise
xcf   gt    vss              cap_cmim w=30u l=30u      $ 1.4 pF
xmt   e     gt    vss  vss   sg13_hv_nmos w=2u l=1u m=120   $ 6 mA, Vds about 2.3 V

* ---- estimated wire loads ----------------------------------------------------
cw_inp    inp    vss 5f    $ the buffer's branch of the oscillator's output
cw_inn    inn    vss 5f
cw_outp   outp   vss 10f   $ to the serializer
cw_outn   outn   vss 10f
cw_e      e      vss 4f
cw_gt     gt     vss 10f   $ 40 um along the tail's fingers
cw_ibias  ibias  vss 10f   $ from the bias block

.ends buf
