* buf: CML output buffer of Epicycle-Tx, from the VCO's coupled outputs into the
* serializer's load, 150 fF a side to ground (Epicycle-Tx architecture, section "Blocks,
* ports and budgets"). Supply vdd33.
*   inp inn    CML input, common mode vdd33 - 0.15 V (the VCO's outp/outn)
*   outp outn  CML output, high level vdd33, 0.36 V a side fully switched
*   ibias      50 uA sourced into this pin by the bias block (diode-connected hv NMOS)
* One npn13G2 pair straight from the input (no follower: a follower would put the pair's
* emitters 0.85 V lower and the off device's Vce over 1.4 V), resistor loads, hv NMOS
* tail of 6 mA. Budget 8 mA, 26 mW.
.subckt buf inp inn outp outn ibias vdd33 vss
xq1 outn inp e vss npn13G2 Nx=4                       $ Nx=4: the whole 6 mA tail at the peak stays well under 4 x ICMAX (3.5 mA each)
xq2 outp inn e vss npn13G2 Nx=4                       $ the pair's other side, same size
xrl1 vdd33 outn vss rppd w=10u l=2.3u                 $ 60 Ohm load: 6 mA x 60 = 0.36 V a side, pole at 13 GHz with 150 fF + the pair's 50 fF
xrl2 vdd33 outp vss rppd w=10u l=2.3u                 $ same, other side
xmd ibias ibias vss vss sg13_hv_nmos w=2u l=1u        $ diode for the 50 uA reference; L = 1 um for mirror accuracy
xrf ibias gt vss rppd w=0.5u l=95u                    $ 50 kOhm: with xcf a 2.3 MHz pole on the reference's noise
xcf gt vss cap_cmim w=30u l=30u                       $ 1.4 pF of that filter
xmt e gt vss vss sg13_hv_nmos w=2u l=1u m=120         $ tail 6 mA: 120 units of the diode; Vds about 2.3 V
.ends buf
