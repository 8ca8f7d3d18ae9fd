# Design notes

Failures met while building the macro, each with its cause and the fix. The newest is at the end.

## Sense amplifier offset four times the target

The first sizing had 1 um by 0.6 um latch nfets and two 1 um skew pfets on SAOUT. Its built-in
offset at tt was -68 mV, and the latch took 600 ps to resolve 100 mV. The skew ratio was too large,
because the offset follows equation (3) of "Mitigation of Sense Amplifier Degradation Using Skewed
Design" (Section III): both nodes fall by about VDD/2 before they separate, so the offset is close to
(VDD/2) n Cd / CL rather than (Vov/2) n Cd / CL. The long channels also gave a large gate load and
a small gm. The fix was 2 um by 0.3 um nfet fingers at the same area, 1.2 um by 0.3 um pfet fingers,
and three 0.42 um skew pfets (n = 3). The offset at tt became -29 mV in the scratch bench and the
resolve time 80 ps at tt and 150 ps at ss_cold with 50 mV in.

## Macro transient too slow for CI

The first pattern run at tt took over 8 CPU minutes, and a hand run of the same deck took minutes to
parse. Three causes were found. XSPICE digital sources (d_source and dac_bridge) make ngspice cut
trtol to 1, which doubled the rejected time points. The default sparse solver spent a third of the
time factoring the 20,000 equations, most of them the body-resistance nodes of the kit's BSIM4
devices. A hand run without signoff's .spiceinit (ngbehavior=hsa, ng_nomodcheck) spent 200 s in
subcircuit expansion. The fix was PWL stimulus written by wursense.stimulus, `.option klu` in the
macro decks, and the .spiceinit in every folder where ngspice runs by hand.

## Control-language names

In the macro decks, `v(xdut.xcp$n.xsa0.saout)` inside a foreach loop is read as the variable
`$n.xsa0.saout`, because ngspice takes the dot as part of a variable name. The probes of the
sense-amplifier nodes are written out pair by pair in benches/fixture.spice instead.

## Power-down current over the limit with VDDP held at 0 V

One version of the powerdown bench kept its discharge nfet on until 1 ns before release, so that
every corner woke from 0 V. At ff_hot the supply current in power-down then read 36.9 uA against
the 30 uA limit, where the same macro read 24.2 uA with VDDP left alone. The bench was wrong, not
the header: with VDDP pinned at 0 V the header leaks at its full drain voltage into the bench's own
nfet, while in a long power-down VDDP settles near 0.55 V at ff_hot, where the header's leakage
equals the periphery's. The discharge now ends before the clock restarts, and VDDP settles on its
own before the current window. The slowest wake-up from 0 V is still shown at ss_cold, where VDDP
stays below 40 mV.

## Bitline split larger than planned

"Architecture of the skewed-sense 16x16 SRAM" (section Read and write) expects a split of 150 to
400 mV at SAE, from a cell that discharges its bitline at about 2 mV/ps. A 6T cell of minimum pass
gates on this kit discharges a 15 to 20 fF bitline at 6 to 9 mV/ps at tt, and the replica chain
needs two gate delays from its detector to SAISO, so the bitlines have split by more than a volt
when the amplifiers are isolated. The pmos pass gates cannot follow the falling line that far, and
the latch nodes differ by 430 to 670 mV just before SAE, which is the figure that split_mv reports.
Reading works at every corner with a large margin, at the cost of read power (0.61 mW at tt) and
about a nanosecond of the wordline pulse. A detector that drives SAISO in one stage, and a replica
wordline loaded like a real one, would bring the split toward that range; that is left for the
tuning of the replica.
