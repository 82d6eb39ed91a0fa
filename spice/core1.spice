* range-1 integrator pair with its switches and the discriminator
.subckt core1 S OUT VREFL VREFH R EV S1A S1AB S1B S1BB P1A P1AB P1B P1BB IDISC VDDA VSS

* feedback capacitors, S plate on top (PLUS) for the least parasitic on S
* 8.11 um square: 1.5 fF/um2 area plus 40 aF/um edge gives 100 fF
xc1a a1a b1a cap_cmim w=8.11u l=8.11u
xc1b a1b b1b cap_cmim w=8.11u l=8.11u

* S-side swap and precharge, NMOS only
* 0.3u: near minimum, 0.7 fC of channel charge left on the plate; what the swap takes away
* on the outgoing plate and the precharge leaves on the incoming plate cancel over one event
xsa1 S a1a S1A VSS sw w=0.3u
xsa2 S a1b S1B VSS sw w=0.3u
* 0.3u: the same device as the swap, so its charge matches the swap's
xpa1 a1a VREFL P1A VSS sw w=0.3u
xpa2 a1b VREFL P1B VSS sw w=0.3u

* OUT-side swap, dummies toward OUT
xsb1 OUT b1a S1A S1AB VDDA VSS tg
xsb2 OUT b1b S1B S1BB VDDA VSS tg

* OUT-side precharge to VREFH, dummies toward the plates
xpb1 b1a VREFH P1A P1AB VDDA VSS tg
xpb2 b1b VREFH P1B P1BB VDDA VSS tg

xdisc VDDA VSS OUT VREFL VREFH R EV IDISC disc
.ends core1
