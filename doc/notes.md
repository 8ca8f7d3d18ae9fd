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

## Offset benches with an SAE edge four times the macro's

The offset, balanced and aged benches drove SAE from a kit buf_4 that loaded the two tails of one
column pair, so SAE rose in 20.6 ps (10 to 50% of VDD) where the macro's own SAE takes about 80 ps at
tt. The latch then decided on a faster tail than in the macro, and the skewed mean moved by 4 to
5 mV. The fix drives each slice through a copy of the replica column (its precharge released at
0.2 ns, its wordline raised at 0.4 ns), loaded as in the macro: gate copies of every SAE- and
SAISO-gated device of the column pairs the bench lacks, of the output latch and of the sequencing
logic, the macro's own wire capacitors on those nets, and, on the extracted core, the column pair's
own capacitors on them. The benches print their SAE edge and SAISO-to-SAE lag, and goals hold both
to within 10% of the pattern bench's at every corner. On the schematic at tt (`signoff sim
signoff/sram16x16.toml offset --corner tt --samples 40`, working tree before the retune) the slice
gave 72.8 ps and 135.3 ps against the pattern bench's 76.7 ps and 140.9 ps.

## Pass gates still on while the latch regenerates

With the slice driven by the replica, the lead of SAE at 0.2 VDD over SAISO at 0.8 VDD was -57 to
-88 ps: SAISO had reached only about 0.8 V when the tail began to conduct, so the bitlines still
loaded the latch nodes for some 70 ps of regeneration. The replica's detector pull-down (0.65 um)
was slow to fire, and the SAISO driver (4 um) slow to rise. The pull-down became 2 um and the SAISO
driver 10 um, and the replica's bitline load scales with the kit's capacitance corner. The pattern
bench at tt then gave an isolation lead of 57.7 ps at an unchanged access time (1.484 ns), and the
row isolation_first now measures exactly that lead.

## SAE edge mis-measured on a coarse time grid

The pattern bench's transient took 30 to 70 ps steps through the sense window, and the 10 to 50%
SAE edge read 80.9 ps where a fine run gave 76.7 ps. The stimulus then placed PWL breakpoints every
20 ps for 2.6 ns after the clock edges of two reads, which held the solver's step near the edges
without a global step limit. The other reads stayed coarse (the "Split and access time judged on an
unresolved read" section).

## Latch sizing from the Pelgrom coefficient, not from the kit's draw

The latch comment claimed about 3 mV of threshold sigma for 1.2 um2 a side, taken from a Pelgrom
coefficient. The kit's own mismatch draw (characterise/draw.toml, 40 samples at tt, one row per
device size) gives 6.42 mV for one 2 um by 0.3 um nfet finger, 3.94 mV at 4 um by 0.3 um and 2.63 mV
at 4 um by 0.5 um; a 0.65 um by 0.15 um nfet draws 31.4 mV. A known delvto on each latch device in
turn (characterise/sensitivity.toml) gave Mdown a sensitivity of 0.98 mV per mV and 98% of the
offset variance, Mup and the pass gates under 0.03 mV per mV, and a predicted sigma within 1% of
the bench's. Every sizing comment now quotes the kit's draw.

## Retuning the skew for the 60 mV stretch

Before the retune the time-zero offset spec was 61.4, 52.4, 65.8, 51.5 and 70.7 mV at tt, ss_cold,
ff_hot, fs_cold and sf_hot. The 60 mV stretch and a 30% aged improvement cannot both be met at a
5.7 mV sigma: the tt mean must then sit in a window of about 0.3 mV, and one unit skew device moves
it by about 9 mV. Since Mdown carries the offset, its area was raised. Each attempt was run on the
schematic with the slice driven as the macro drives it (offset and aged benches, 40 samples):

- A: Mdown 4 um by 0.3 um, tail 6 um, n = 3: tt mean -17.25 mV, sigma 3.93 mV; SAE edge 97 ps, slower
  than the pattern bench's by more than 10%.
- B: Mdown 4 um by 0.3 um, tail 4 um, n = 3: tt mean -17.29 mV, sigma 3.93 mV; the tail made no
  difference to sigma.
- C (kept): Mdown 4 um by 0.5 um, two fingers a side, tail 4 um, n = 3 of 0.42 um: tt -22.20 / 2.78 mV
  (spec 39.2 mV), ss_cold -17.34 / 2.80 (34.4), sf_hot -27.76 / 2.74 (44.5); aged at tt, skewed
  7.79 / 2.51 (spec 23.1) and balanced 29.91 / 2.51 (45.2), an improvement of 48.9%. The pattern
  bench gave 2.430 ns cycle-limited access at ss_cold and 1.486 ns at tt, with read power 0.745 mW
  at tt.

The row that binds is the time-zero offset spec at sf_hot, 44.5 mV on the schematic against the
60 mV stretch, and the 3.0 ns access time at ss_cold is not close. On the extracted core it stays
the binding row: 44.1 mV at sf_hot in make mc (200 samples, commit 69d4ac1), with an access time of
2.509 ns at ss_cold; the README gives the CI run's figures.

## Longer Mdown gates broke the cross-quad

The layout script placed both gates of every matched row at the same distance from the centre
line, which was right while Mdown and Mup had the same 0.3 um length. With Mdown at 0.5 um the Mdown
and Mup gates no longer lined up: the shared pad of down1 and up1 became two overlapping contacts,
and the dummy poly beside the Mup rows ran across the Mdown drains (32 poly.2 and 88 licon.5 errors
in the kit's KLayout deck, and LVS found four extra devices a cell). Every row now starts at the
same left edge, the shared source between the gates takes up the difference in length, the gate
pads sit at the centre of the longer gate, and each dummy is as long as the gates beside it.

## Probes of the latch nodes lost on the extracted core

With the column pairs extracted, the first pattern run stopped with "no such vector
xdut.xcp0.xsa0.saout". signoff renames a probe of an inner net to the extraction's name only when
the extracted cell is instantiated at the deck's own top level (a one-cell deck showed
v(xcp.xsa0.saout) becoming v(xcp.xsa0_saout)); the macro decks reach the latch nodes through the
macro (xdut), which it leaves alone. The fixture and wursense.measure now name the extracted nets
(xsa0_saout, as the layout labels them), so the pattern and powerdown benches run on the extraction
only. The limitation stands in signoff/pending under a 'tool:' row.

## What the extraction moved

Each drawn latch node carries 7.7 to 8.3 fF of wiring, SAE and SAISO about 6 fF a column pair, and
the estimated 12 fF of SAE, SAISO, PCH_B and WEN wiring across the core became a 2 fF stub, since
the drawn rails carry the rest. Against the retuned schematic, at tt the macro's SAE edge grew from
74.6 to 103.0 ps, the access time from 1.486 to 1.573 ns and the read power from 0.745 to 0.836 mW
(pattern bench, `signoff sim signoff/sram16x16.toml pattern --corner tt`, working tree of
commit bc2a640); at ss_cold the access time grew from 2.430 to 2.509 ns and the smallest split at
SAE fell from 253 to 70 mV (the corners document). The skewed mean at tt moved from -22.34 mV on the
schematic (with the same 2 fF stubs) to -21.89 mV extracted (40 samples each; the difference has a
standard error of about 0.6 mV), so the drawn
skew adds no offset that a 40-sample mean can see; the SAOUT wiring of the skewed cell is 0.33 fF
heavier than SAOUTB's, where the balanced cell's two nodes differ by 0.03 fF. No row moved enough
to need a retune on the extracted core.

## Offset benches over the CPU budget

With the slice driven by the replica, its 60 load copies and the extracted column pair, an offset
sample took 7.6 CPU seconds at tt and 19.3 at ss_cold (make mc at commit bc2a640), where latches
close to their trip point need the 10 and 30 ns reads; the CI run would have exceeded 100 CPU
minutes. Equal load copies on one net are now one instance with a multiplier (60 instances became
7; the SAE edge was unchanged to 1e-15 s), and the bisection's transient takes a 20 ps step instead
of 10 ps. Over six samples each at tt and ss_cold, simulated with both steps from the same draw, the
final code agreed in ten and differed by two codes (0.3 mV) in two, the SAE edge within 1 ps, at
about 40% less CPU. Merging the copies changes the instance list, so it reshuffles every seed's
draw, as any change of the slice does.

## Balanced amplifier not centred on the extracted core

make mc (200 samples, commit 69d4ac1) gave the extracted balanced amplifier a mean of -1.6 to
-2.0 mV at every corner, about ten standard errors from zero, where its schematic reads -0.03 mV
(`signoff sim signoff/sram16x16.toml balanced --corner tt --samples 40 --schematic`, commit a2721e5).

Cause. The offset bench's deck of one sample, run again with the mismatch switched off
(scripts/nominal_offset.py, which sets MC_MM_SWITCH=0 in its header), reads -1.80 mV at tt on the
extracted cell and -0.08 mV on the schematic, so the search needs no samples: the same deck with
some of the extracted cell's capacitors left out (its --drop) tells which of them matter. With no capacitors it reads -0.08 mV, so the devices as extracted (their areas and
perimeters match side for side) add nothing. With only the SAISO capacitors it reads -1.64 mV:
SAISO coupled 0.153 fF to SAOUT and 0.131 fF to SAOUTB in amplifier 0 (0.147 and 0.123 in
amplifier 1), and its rising edge, which overlaps the start of regeneration, kicks SAOUT up. The
tail coupled 0.015 fF more to SAOUTB (0.3 mV). Extractions of variants of the drawing
(Magic with the kit's rc file, as signoff runs it) found where: the whole cell mirrored gave the
same numbers, and with the two met2 bridges that join the halves of each latch node swapped in
height, the SAISO difference changed sign. The bridges crossed in the well gap, SAOUT's 0.3 um above
the pad line and SAOUTB's 0.3 um below it, so SAOUT's was nearer the SAISO rail and the VDDP source
column and SAOUTB's nearer the TAIL source column. Two bridges that cross cannot be mirror images
of each other, so one of them always has the other's place.

Fix, in two steps, each extracted and simulated at tt with the mismatch off:
- The bridges moved to the gap between the two Mdown rows, one 0.2 um each side of its centre, so
  that each faces a row of the same devices (TAIL in the middle) at the same distance. The SAISO
  and tail differences fell to 0.002 and 0.001 fF, but the extraction now coupled the lower bridge
  0.016 fF more to the SAE rail at the bottom of the amplifier, 7 um away, and the offset became
  +0.86 mV.
- Two VSS shields on met2, 0.6 um each side of the gap's centre across the whole cell and tied to
  the VSS edge lines, take that same-layer coupling. SAOUT and SAOUTB now differ by under 0.002 fF
  to every net but the bitlines and the supplies, and in total by 0.005 fF out of 8.5 fF. Each node
  gained 0.5 fF.

With the mismatch off the extracted balanced amplifier 0 then read +0.23, +0.23, +0.55, +0.23 and
+0.39 mV at tt, ss_cold, ff_hot, fs_cold and sf_hot, against -0.08 mV on the schematic at every
corner (one code of the search is 0.156 mV; runs on the working tree of commit 58a5af7), and the
40-sample balanced bench at tt read a mean of +0.50 mV with a sigma of 2.83 mV.

A review of that drawing found three more things, each confirmed by the same nominal runs:
- The offset benches read amplifier 0 only. Amplifier 1, read by pointing the deck's measures at
  OUT1 and OUTB1 (both columns get the same split), had -0.70 mV of its own. The met4 line that
  joins the two amplifiers' SAISO ran up the BL edge of the cell, over BL1's turn from the centre
  line, and coupled 0.219 fF to BL1 against 0.072 fF to BLB1. SAISO now joins at the BLB edge and
  SAE at the BL edge, which gives 0.154 and 0.140 fF, and amplifier 1 reads -0.08 mV, as the
  schematic does. Joining SAISO at both edges and SAE beside the centre line was tried first: it
  moved amplifier 1 only to -0.55 mV, and the extra SAISO and SAE load cut the isolation lead of the
  offset bench at tt from 31 to 11 ps, so it was not kept.
- TAIL and the Mup VDDP source ran on one 0.17 um li column, about 17 squares (some 200 ohm at the
  kit's 12.8 ohm a square) from the tail to the far Mdown row at a 0.58 mA peak, which the
  capacitance-only extraction cannot show. Both columns are now strapped on met1 with an mcon every
  0.5 um. Each latch node gained about 0.8 fF of coupling to the straps, equal on both sides.
- Amplifier 0's own bitlines couple unequally to SAISO (BL0 0.047 fF, BLB0 0.122 fF, where BLB0 jogs
  across to the BLB edge). This is what is left: amplifier 0 reads +0.39 mV at tt, 0.47 mV from the
  schematic, and amplifier 1 -0.08 mV. The skewed cell reads -20.08 mV (amplifier 0) and -20.70 mV
  (amplifier 1), working tree of commit e9dfa1f.

The skewed cell's own skew is diluted by its drawn node capacitance: with the mismatch off its
extracted built-in offset at tt is about -20 mV against -22.4 mV on the schematic. Of that skew,
about 1.7 mV comes from SAISO's 0.031 fF of extra coupling to SAOUT, where the skew devices' li rows
run just below the pass gates' SAISO pad; that part is a kick at isolation rather than junction
load, so it follows the isolation timing. The aged improvement stays well above its limit, so the
skew was not retuned for it.

## CI run over its CPU budget

The CI run of commit 85ccc4d took 104.0 CPU minutes of simulation against the 100 that it is held
to (a second run with no other run of the project beside it; a first run beside make mc took 113.7).
The run of the final commit baa17d1, with identical figures, took 82.2. The pattern bench took 46.3
and 36.2 CPU minutes in those two runs, against 35.7 on the schematic (CI run of commit 02d87fc), so
the extraction costs it little and the spread is the shared machine's contention. The offset
benches' speed-up (merged load copies, 20 ps step) is the one recorded attempt at a margin; the
pattern deck's saved vectors and solver options are the next place to look if the budget tightens.

The CI run of commit e9dfa1f, with the drawing as it now is, took 96.1 CPU minutes (pattern 42.0,
powerdown 22.9, offset 20.0), 3.9 minutes inside the budget, with short simulations of the project
running beside it.

The CI run of commit a52d315, the first with every measured read on a step near 9 ps, took 137.4 CPU
minutes against the 130 that the project now holds CI to: pattern 83.0 and powerdown 31.1, against
36.4 and 19.4 on the unresolved grid (CI run of 7b4b36e). It ran alone on 8 cores in 23.3 minutes.
It stays over its budget. The places to look are the gate of the step bound, which stays open until
SAE has been high for 0.5 ns and every output is at a rail, the number of reads that the pattern
bench resolves (all 32), and a lower source frequency where the 15 ps limit leaves room. None was
tried in that landing.

The pattern bench now resolves seven reads (design notes, "Seven reads resolved instead of 32"),
and the CI run of a fresh clone of 88b1d03 took 126.0 CPU minutes (pattern 63.2, powerdown 35.3),
inside the 130, in 21.5 minutes on 8 cores.

## Built-in offset of the model from the paper's discharge depth

Equation (3) of the skew paper takes the latch's discharge to the metastable point as VDD/2. With the
skew ratio that the model bench measures on the drawn skewed cell (0.0256 at tt), VDD/2 gives -22.4,
-20.9, -23.4, -18.6 and -27.3 mV at tt, ss_cold, ff_hot, fs_cold and sf_hot, against -19.9, -15.5,
-22.4, -14.3 and -24.8 mV from the extracted cell with the mismatch off, 5.4 mV out at ss_cold. The
depth VDD - Vm, with Vm the metastable point of the enabled latch (0.61 to 0.77 V), is worse (-27.6 mV
at tt). The model now measures its effective overdrive on a cell of its own: the balanced cell with
one skew device on SAOUT against the balanced cell, both drawn. From that one device it predicts the
three of the product to within 0.2 to 1.5 mV of the 40-sample means of the CI run (model bench run
of `make model-parameters` on the tree of c61fec8).

## Model split above the pattern bench's

The model's split was about twice the transistors'. Against the pattern bench's smallest split on a
resolved time grid (230 mV at tt and 186 mV at ss_cold, from a run with 20 ps breakpoints over every
read) it gave 472 and 412 mV. It gave the cell its full read current from the replica wordline's
half-VDD crossing while the row's wordline was still rising, and it took SAISO's and SAE's crossings
from the offset bench, whose replica wordline a kit buffer drives. (Before the pattern bench resolved
every read, its smallest split read 198 mV at tt and 67 mV at ss_cold, from one read that the solver
crossed in two or three steps; the "Split and access time judged on an unresolved read" section.)

The model bench now simulates a read of row 0 from the clock as the macro wires it: the control
block, the wordline driver, the row's cells, the two columns of column pair 0, the replica column,
the header's clamps, and the loads of the other column pairs and the output latch on SAISO and SAE.
The model takes from it the row's wordline against time and SAISO's and SAE's crossings, all from
the wordline's half-VDD crossing, and the cell's read current against its wordline from a DC sweep
of the bitcell. Three attempts, against 230 and 186 mV (`make model-parameters JOBS=2` on the
working tree of 41c889c; the first two with the linear pass-gate law):

| Attempt | tt, mV | ss_cold, mV |
|---|---|---|
| wordline and sense timing from the read deck | 329.3 (+43%) | 272.6 (+47%) |
| and BLB floating in the AC run of the pass gate and the high node's share | 300.2 (+31%) | 256.3 (+38%) |
| and the pass gate saturated once the drop across it passes its overdrive | 250.5 (+9%) | 197.2 (+6%) |

The second attempt mends a measurement. The AC run held BLB with a source, so SAOUTB followed SAOUT
by 9%, where with BLB floating as in a read it follows by 21% at tt. The third mends the law. By the
time SAISO rises the bitline is about 0.5 V below the latch node, so the pass gate is saturated and
lets the node go sooner than the linear law did. The read deck's own column pair reads 277 and
248 mV at tt (amplifiers 0 and 1) and 217 and 199 mV at ss_cold, and the model sits near
amplifier 1. What is left is in the high node: the model keeps its share to the end, while the
transistors' high node recovers to about 13% at tt as SAISO's edge lifts both nodes.

## Planted bitcell fault that the model could not see

The first choice of the bitcell fault, the pull-down and pass-gate widths swapped, leaves the cell
holding its 0 in a read at every corner (its low node rises to about 0.49 V) with the read current
0.5% lower, so the model's split hardly moves. The fault is the BL pass gate wired to QB instead: the
cell then leaves BL at VDD, the model bench's cell current is under a picoampere, and the model's own
split row fails.

## Sensitivities below the bisection's resolution

With a 10 mV shift, the Mup and pass-gate sensitivities came out as one or two codes of the bisection
(0.031 and 0.016 at tt, each 0.0156 wide), and the tail's and the skew devices' as 0. The shift is
now 30 mV, the aging bench's, which resolves 0.005; the tail and the skew devices are left out.

## ngspice traps met in the model bench

In a .control block, `alter vsaiso dc = {vdd}` is not an expression: the value must be written out.
With the pass gates off and SAE low the latch nodes of a column pair float, and the operating point
fails with "Dynamic gmin stepping failed"; the bitline deck holds them at VDD through 1 Gohm.

In the model bench's read deck, the row's other bitlines left floating on their wire capacitors sent
the operating point at sf_hot to true gmin stepping, which left those cells at their metastable
point (0.77 V on both nodes) despite their .nodeset. Tied to the supply they converge at once, and
the wordline's edge moves by 0.4 ps at tt against two real columns.

## Read failure rates beyond the Gaussian tail

The model printed its failure rate as a base-10 logarithm down to -6418, from an asymptotic tail far
beyond where the offset's distribution is known. The tail is now taken to 8 sigma of margin. A data
value whose margin passes it counts at Q(8), 6.2e-16, and a read whose smallest margin passes it is
printed as a bound with its margin. The margins are 60 to 89 sigma at the five corners, so every
rate is a bound.

## Offset benches spending most of their time after the decision

Every bisection step simulated to a fixed read time (3.5 ns, then 10 and 30 ns for a step still
unresolved), although the latch decides within about a nanosecond of SAE at tt. At ss_cold 44 of
104 steps of 8 samples needed the 10 ns run and 9 the 30 ns one. A first read at 2.5 ns saved
nothing at ss_cold. Each run now stops as soon as every slice's outputs are 0.8 VDD apart with SAE
high (ngspice's stop when on a probe node that loads nothing), up to 30 ns. On 8 samples at ss_cold
and at tt the offsets and SAE edges were identical to the last digit and the CPU time fell by 40%
and 23%. Loosening the pattern deck's reltol to 2e-3 saved 16% of its CPU but moved its smallest
split at tt from 198 to 96 mV, so it was not kept. Both figures came from one read that the solver
crossed in two or three steps, which is what reltol moved (the "Split and access time judged on an
unresolved read" section).

## Balanced amplifier hanging at ss_cold in make mc

`make mc JOBS=6` in the CI run's clone of e9dfa1f stopped at the balanced amplifier at ss_cold:
sample 44 did not resolve within 30 ns at a bisection input of 0.625 mV, both outputs high (1.615 and
1.619 V), so both latch nodes sat near the metastable point, which at ss_cold is about 0.61 V, where
the Mdown pair has little gain. The other corners and amplifiers of that run finished, but the
report stops at the first missing statistic, so the README keeps the table of 58a5af7. A read never
puts the latch this close to its trip point (the smallest split is 183.5 mV at ss_cold, CI run of
a52d315), but the
bench's search does; the slow regeneration at ss_cold is not mended in this landing.

A step that cannot decide has found the trip point to within that step, so such a middle step now
ends that amplifier's search, with the step's input as its offset. The step log marks it undecided,
the bench counts it (figure undecided, and undecided0 and undecided1 for the two amplifiers), and
the amplifier is then parked at the top of the bracket, where it decides at once, so it costs no
more 30 ns runs. An undecided bracket end still fails the sample. With both amplifiers driven from
their own sources, sample 44 of the balanced cell at ss_cold now decides at 0.625 mV after 26.66 ns
(`signoff sim` of the balanced bench at ss_cold, 45 samples). Its deck run again by hand with a
20 ns read ends amplifier 0 undecided at 0.625 mV (both outputs at 1.62 V), while amplifier 1
reaches the same 1.64 mV as the full run, and the log passes the check. `make mc JOBS=4` on the
drawing of b753148 then finished with no undecided sample of either amplifier at any corner (the
README's table).

## Both amplifiers of the column pair measured

Amplifier 1 is drawn differently from amplifier 0 (its bitlines pass amplifier 0 stacked, and it
has its own SAISO coupling), but every offset bench measured amplifier 0 only, with one source a
side feeding both columns. Each column now has its own bitline sources, and one transient serves
both bisections. The run stops once every measured amplifier has decided. In 4 samples of the
offset and aged benches at tt, amplifier 0 read the same to the last digit as before, and the
simulated time per sample grew by 1 to 6%.

## Split and access time judged on an unresolved read

The pattern bench resolved the sense window of two reads only (edges 17 and 18). Every other read
was stepped by whatever breakpoints lay near it, and the last read (edge 64), after which no input
changes, crossed its sense window in two or three steps of 83 ps at tt and 127 ps at ss_cold. That
read set the locked rows: split 197.8 mV at tt and 66.8 mV at ss_cold, access time 1.577 and
2.505 ns (CI run of 7b4b36e). The same read explains the split falling from 198 to 96 mV when reltol
was loosened (the "Offset benches spending most of their time after the decision" section).

Breakpoints every 20 ps over every read would have fixed it at about 2.5 times the bench's CPU,
because ngspice cuts its step to a tenth of the gap after each breakpoint and restarts at first
order, so each tick costs about four steps. The bench now bounds the step instead. Two B sources
in quadrature at 14 GHz drive capacitors of their own, so that the truncation error of their charge
holds the step near 9 ps, and a gate opens them only over a read. Four versions were tried, each a
pattern run whose crossings were compared with a reference:

| Gate opens at | Result |
|---|---|
| SAISO's rise, 12 GHz | the pair took 150 to 250 ps to take hold after the abrupt opening, and SAISO's own crossing still fell in a 20 to 57 ps step |
| the replica bitline's fall, 16 GHz | at ss_cold every read but the last resolved to within 3 ps of the reference; in the last read the steps were 230 ps, longer than the sources' period, so the sampled sine aliased and never cut them |
| PCH_B's rise, 16 GHz | 8 ps steps in every read, but SAISO 55 ps late at tt, because the clock path from CLK to PCH_B was still crossed in 50 to 130 ps steps |
| CLK's rise in a read (RD), 14 GHz | within 4 ps and 1.5 mV of the reference in access time, crossings and split |

The reference is the same deck cut at 200 ns with the pair at 32 GHz from CLK's rise, which agrees
with one ticked every 5 ps from 0.2 ns after the edge to within 0.6 ps in access time at tt. At
CLK's rise the clock ramp's own breakpoints have just cut the step to a few ps, so the pair takes
hold at once. The gate closes once SAE, delayed through 0.5 ns, is high and no amplifier output or
bit of Q is between its rails. wursense.measure refuses a read whose solver step across any of its
measured crossings, or anywhere between its first and last, exceeds 15 ps. The powerdown bench
resolves only the two reads whose figures need it, the same word read twice and a word sharing
half its bits, and counts wrong bits in the others from Q just before the next edge.

## A run stopped on the line

The first make mc with both amplifiers measured failed one sample of 200 at fs_cold: amplifier 1
logged 0.320511 and 1.61651 V at 1.62 V, 1.29600 V apart, where 0.8 VDD is 1.296 V. The run stopper
ended the transient at the crossing of the least resolved amplifier's separation with 0.8 VDD
itself, so that amplifier sat on the line and its six logged digits put it below. The deck read it
as decided and the log check as not, and the sample failed. The stopper now waits for 0.82 VDD, so
the last amplifier to decide is 33 mV clear of the line at 1.62 V.


## Setup and hold searches on a coarse step

The first searches of make timing let the solver choose its step, and it stepped 50 to 65 ps where
the input latches and the sequencer's flops close. With the step held to 10 ps there, the ends of
the searches moved by more than a code of 20 ps. A source of breakpoints now holds the step to
10 ps from 0.3 ns before to 0.8 ns after every edge that a search moves an input against, and every
search's change of input falls inside that window. With the hold delays the brackets moved, and
the setup changes reach 0.96 ns ahead of the edge, where a smoke run at tt crossed the address pins
on steps of 27 to 60 ps. The window now opens 1.0 ns before the edge. The access step of the search
carries its two measured reads' ticks on to 4 ns after their edges, because without them Q's
crossings fell on 60 ps steps and the access time moved by 33 ps.

## Hold longer than a fast register's clock-to-Q

The input latches close when CKL rises, which is CLK through the sequencer's clock gate (CLKP) and a
clkbuf_8, so A, D, EN and WE must hold for that long after CLK. The make timing run of 11eca80
(20 ps codes, the column pairs extracted) measured the largest hold of these inputs and the
clock-to-Q of the kit's dfxtp_1 on the same cell netlists (the flop bench): 0.522 ns against
0.270 ns at ss_cold, 0.272 against 0.159 at tt, 0.222 against 0.124 at ff_hot, 0.437 against 0.254
at ss_low_hot and 0.197 against 0.111 at ff_high_cold. A register on the same clock wired straight
to the macro's inputs therefore broke the hold at every corner, by 0.09 to 0.25 ns.

The fix is built (commit 23debf3): one sky130_fd_sc_hd__dlygate4sd3_1 on VDDP in front of the D pin
of each of the 22 input latches (cells/control.spice); PD has none. An earlier latch close (CKL from
the CLK pin, bypassing the clock gate) was rejected as the only fix: it saves only the clock gate's
0.10 to 0.15 ns at ff_hot. The design review's section on the proposed hold fix lists what came with
it: the margin taken on the simulated figures, the corners ff_high_cold and ss_low_hot, the address
setup searches moving all four bits and reading back every word, and the access time measured with
the address at its setup. The make timing run of a fresh clone of 3c25251 (started 2026-12-24,
139 to 169 CPU minutes a corner) gives:

| Corner | Largest hold, ns (input) | Flop clock-to-Q, ns | Margin, ns | Read access, address at its setup / inputs ahead, ns |
|---|---|---|---|---|
| ss_cold | 0.203 (A, WE) | 0.270 | 0.066 | 2.552 / 2.463 |
| tt | 0.027 (PD) | 0.159 | 0.132 | 1.510 / 1.476 |
| ff_hot | 0.026 (PD) | 0.124 | 0.098 | 1.144 / 1.140 |
| ff_high_cold | 0.027 (PD) | 0.111 | 0.085 | 1.055 / 1.048 |
| ss_low_hot | 0.060 (A) | 0.254 | 0.194 | 2.321 / 2.250 |

The margin is now positive at every corner of the run, so a register on the same clock can drive
the inputs directly while the clock skew of the layout stays inside it; the thinnest is 0.066 ns at
ss_cold, where the delay gate moved the hold by 0.32 ns, less than the 0.67 to 0.71 ns that the
single-cell decks gave for its delay alone; where the rest went was not traced.
At tt, ff_hot and ff_high_cold the largest hold is PD's, which has no delay gate. The setup of A,
D, EN and WE rose by the same delay, to at most 0.188 ns (D at tt). With the address at its setup
the read is 89 ps slower than with the inputs well ahead at ss_cold, and 71 ps at ss_low_hot, inside
the 0.2 ns that the fix was allowed; with the inputs ahead, as every bench applies them, the access
time at ss_cold is 2.473 ns in the CI run of 88b1d03 against 2.468 ns in that of a52d315, before
the delay gates. They also raised the read power at tt from 0.837 to 0.869 mW (the same two runs).

## The last read on a longer step at ff and 1.62 V

The make corners run of 11eca80 refused the last read of the pattern bench (edge 64) at ff_low_cold
and ff_low_hot, and the last read of the powerdown bench (edge 47) at ff_low_cold: the solver
crossed SAISO's half-VDD point in an 18 ps step, over the 15 ps that the measurement accepts. In the
pattern run at ff_low_cold every earlier read took a median step of 9.4 ps from 0.3 to 1.2 ns
after its edge, and the last one 16.8 ps. The last read of every bench passed at the ten
other corners (8.8 ps at ff_high_cold), and the locked corners of CI include neither crossing. The
two corners and 1.62 V at ff are what the failing runs share, and the last read differs from the
others in that no input changes after it, so no breakpoint falls in its window. The cause is not
found yet, and nothing was changed: the refusal is the measurement working as intended, and the
two corners stay misses in the corners document until the step bound holds there.

## A CI run killed for memory

The first `.ci/run` of 11d84d0 ran beside the last corner of make timing and lost four
ngspice runs of the pattern and powerdown benches to the kernel's out-of-memory killer. Every
ngspice run of the macro holds 2.9 GB from the start, almost all of it the kit's models, so the
eight runs that signoff starts on eight cores take about 22 GiB of the machine's 23 GiB, and one
more run of the whole macro does not fit. Nothing else runs beside CI now, and the run was made
again on a quiet machine. A machine for CI needs about 3 GB of memory for each core that signoff
uses.

## Seven reads resolved instead of 32

The CI run of a52d315 took 137.4 CPU minutes against the 130 that CI is held to, 83.0 of them in
the pattern bench, because all 32 of its reads ran on the bounded step. The pattern bench now
resolves seven reads and counts the wrong bits of the other 25 from Q before the next edge, as the
powerdown bench does. Which reads must be resolved was found with `make resolved`
(characterise/resolved.toml), which runs both benches with every read on the bounded step and
prints how far the chosen reads fall short of all of them: at most 2 mV of split and 5 ps of
access time, at every locked corner.

The first choice was rows 0 and 15 in both polarities (edges 17, 32, 49 and 64), which hold the
first read of each pattern, the read that holds every bit of Q and the last read. The last read
set the smallest split at four corners, but the longest access time came from elsewhere: it missed
by 6.8 ps at tt, 16.8 ps at ss_cold and 11.0 ps at fs_cold (a make resolved run of the tree that
became 23debf3, with those four reads marked in its stimulus). The access time alternates from read
to read. A read of 0x5555 that follows a read of 0xAAAA and has another access after it is slower
than the others, by up to 17 ps at ss_cold, and the last read, with nothing after it, is fast. Three reads of
that kind (edges 19, 54 and 56) joined the set. In the make resolved run of a fresh clone of
23debf3 the seven reads miss the smallest split by at most 1.46 mV (ss_cold) and the longest
access by at most 1.68 ps (fs_cold), and every row of that run is met.

The two runs also show how far the resolved grid itself reaches. They differ only in the
breakpoints of the stimulus's RESOLVE source, which drives no node of the macro, and the same read
moved by up to 5.9 mV of split and 6.3 ps of access time at tt, and 3.3 mV and 4.6 ps at ss_cold.
The latch split is read at SAE's fifth-of-VDD crossing while the latch nodes move fast, so a
picosecond of interpolation moves it by millivolts. A difference of a few millivolts or picoseconds
between two runs is therefore not a circuit effect.

The powerdown bench's reads, whose words are {~A, A, ~A, A}, give a smaller split than the
checkerboard at ss_cold: 181.5 mV at its second read after the wake-up (edge 31), against 186.0 mV
over the pattern bench (make resolved, clone of 23debf3). The split rows are the pattern bench's,
so this read is not judged by them. It is 5.9 times the pair's offset spec at ss_cold (30.7 mV, CI
run of a52d315).

## Operating points lost with the hold delays

The 22 delay gates (sky130_fd_sc_hd__dlygate4sd3_1) made two operating points fail. In the CI run
of a clone of 8ff1e92 the model bench's read deck at sf_hot, whose inputs are tied to the rails,
failed dynamic gmin stepping, and the first step of make timing at ff_high_cold did the same after
27 minutes; true gmin stepping then ended in a state with the bench's clock buffer at mid-rail and
0.48 A from the supply, which the benches refuse. Without the delay gates both decks converged.
Neither more iterations, a spice3 gmin ladder, the sparse solver, rshunt nor a larger gmin helped.
Source stepping failed too, and ngspice's last resort, a transient operating point, converges but
drops the .ic presets of the array. A single dlygate4sd2_1 in place of each delay gate converged,
and two of them in series did not, so the cell is not the cause alone.

The read deck now gives the delay gates' nodes as .nodeset at the levels of their tied inputs, and
converges at once. The setup and hold search, whose array presets must survive, starts each step
from its initial conditions instead (tran with uic), with both nodes of every preset cell given;
the macro then powers up with RST_N low before the first edge.


## Taps at the column pair's sides

The three p taps of the column pair (each amplifier's VSS band and the write drivers' VSS band) ran
out to the cell's sides, where their psdm ends too. psdm then enclosed each tap's two ends by 0 um,
against the kit's 0.125 um (psd.5b): six markers in each cell at commit 1c94e91, at x = 0 and x = 6
um (layout/implants.py on that commit's `make layout`). signoff passed DRC on it: its KLayout deck
holds no implant enclosure rule, and Magic's full rules raised nothing. The n taps had already
stopped 0.2 um inside, to stay in the well. The p taps now stop 0.2 um inside as well, which also
keeps abutted pairs' taps 0.4 um apart, and `make layout` holds both cells to psd.5a, psd.5b, nsd.5a
and nsd.5b.
