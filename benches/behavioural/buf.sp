* Behavioural CML buffer for the loop bench's first closure (benches only; never a leaf):
* a limiting stage of 0.6 V pp per side into the serializer's load.
.subckt buf inp inn outp outn ibias vdd33 vss
bp outp vss v = v(vdd33) - 0.3 + 0.3*tanh(10*(v(inp)-v(inn)))
bn outn vss v = v(vdd33) - 0.3 - 0.3*tanh(10*(v(inp)-v(inn)))
ribias ibias vss 10k
.ends buf
