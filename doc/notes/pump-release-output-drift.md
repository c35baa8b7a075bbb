# pump: the force buffer's output drifted up after the release and leaked into C2

**Failure.** With the bleed steered into dum while forcing (design review U1), the release
at vforce 0.85 V still put 0.313 pC into the filter later than 20 ns after force_en fell at
slow, 125 C, against a bound of 0.05 pC. It was 0.127 pC at tt and 0.028 pC at fast at the
same level, and under 0.03 pC at 0.35 and 0.6 V everywhere (runs
build/pump/proto/b1-lead-CORNER, the pumpstep bench's release decks on a copy of the pump
as it was then).

**Cause.** At the release fx is pulled to vdd and couples through the 6 pF Miller capacitor
into fo, while the output device xfo still leaks from vdd. fo was held only by a 1 um NMOS
to vforce, whose gate drive at 0.85 V is vdd - 0.85 V, 0.29 V at slow. fo rose to 1.22 V by
50 ns and still stood at 1.14 V at 0.5 us, against vc2 at 0.85 V (probe run
build/pump/proto/pr1-lead-slow). The PMOS switches, their gates at vdd, then conducted in
weak inversion from fo into C2, about 1 uA at first. At 0.35 and 0.6 V the NMOS hold had
enough drive.

**Fix.** fo is held by a transmission gate (2 um NMOS and 2 um PMOS), which keeps its drive
at every level, and fx's pull-up is 4 um in place of 1 um. fo now follows vforce. Before the
buffer's footer (pump-force-idle-sag.md) the idle buffer let vforce sag by up to about 0.2 V
for some hundreds of nanoseconds after the release; with the footer the sag is at most
1.1 mV, and the switches see at most that. With the other changes of the
release (pump-release-charge.md) the late charge at 0.85 V and 125 C is 0.0088 pC at tt,
0.021 pC at slow and 0.0020 pC at fast (runs build/pump/pumpstep-CORNER, release folder).
With fx's pull-up left at 1 um, the total at 0.85 V and 125 C at slow was +0.122 pC against
-0.045 pC (copies build/pump/proto/r9-v4a-slow and r5-v4-slow).
