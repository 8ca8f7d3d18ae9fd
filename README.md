# wursense-skew-sram

A 16-word by 16-bit 6T SRAM hard macro for SKY130 (sky130A), built as the local scratchpad of a
small processor. It runs at 100 MHz from one supply of 1.62 to 1.98 V over -40 to 125 C. Each of
its 16 columns has a latch-type sense amplifier that is skewed at design time: three off pfets load
one latch node, so that the built-in offset is negative and the aging of a read-1-heavy workload
pulls it toward zero. A pfet header removes power from the periphery in power-down while the array
keeps its data on VDD, and an always-on sequencer brings the periphery back and raises READY.

Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8 and pfet_01v8, except the
decoder, the control logic and the sequencer, which are sky130_fd_sc_hd cells. The sequencer is
SystemVerilog, synthesised to kit cells with Yosys.

## Block diagram

```
  CLK EN WE A[3:0] D[15:0]                      PD WAKE[1:0] RST_N
    |  |  |    |      |                           |     |       |
    |  +--+----+------+------+            +-------v-----v-------v------+
    |                        |   CLKP     | sequencer (VDD, always on) |--> READY
    +----------------------> | <----------| clock gates, HDR_OFF,      |
                             |            | CLAMP, ISO_B               |
 +---------------------------v--+         +---+---------+--------+-----+
 | control (VDDP): input latches|             |HDR_OFF  |CLAMP   |ISO_B
 | PCH_B, WLEN, RD, WISO, WEN   |         +---v---------v---+    |
 +--+-----------+---------------+         | header: pfets,  |    |
    | A latched | WLEN, RD                | WL clamps, VDDP |    |
 decoder --> wordline drivers (VDDP) --+  | decoupling      |    |
                                       |  +-----------------+    |
         +-----------------------------v--+-------------+        |
         | 16 x 16 6T array (VDD)         | replica     |--> SAISO, SAE
         |                                | column      |        |
         +--+-----------------------------+-------------+        |
            | 16 BL/BLB pairs                                    |
         +--v--------------------------------------------+       |
         | 8 column pairs: precharge and equalize, write |       |
         | drivers, skewed sense amplifiers (VDDP)       |       |
         +--+--------------------------------------------+       |
            | OUT, OUTB                                          |
         output latches (VDD, NAND set-reset) <------------------+
            |
            v Q[15:0]
```

## Results

Every figure below is from one CI run: `.ci/run` in a fresh clone of commit 88b1d03, with an empty
HOME and ../shared beside it, on 2026-12-24. `signoff run signoff/core.toml` and
`signoff run signoff/sram16x16.toml` both end SIGNOFF PASS; signoff/pending holds only one row, a
limit of the sign-off command itself. In the View column, "extracted" means that the run simulated
both column pairs (precharge, write drivers and sense amplifiers) as Magic's capacitance-only
extraction of their layout, with the mismatch draw on the extracted devices; the array, replica,
decoder, wordline drivers, control, header, output latches and sequencer are schematics with
estimated wire loads. signoff's own table calls these rows "on the schematic", because not every
cell is drawn. Mismatch rows use 40 fixed-seed samples. The corners are tt (1.80 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, high passives), ff_hot (ff, 1.98 V, 125 C, low passives), fs_cold (fs, 1.62 V,
-40 C) and sf_hot (sf, 1.98 V, 125 C).

Every read that the pattern and powerdown benches measure runs on a solver step held near 9 ps from
CLK to Q, and the measurement refuses a read whose step across SAE's, SAISO's, the latch split's or
Q's crossing exceeds 15 ps (design notes, "Split and access time judged on an unresolved read").
The pattern bench measures seven of its 32 reads this way and counts wrong bits in all of them; a
run with every read resolved (`make resolved`) shows that those seven set the split to within
1.5 mV and the access time to within 1.7 ps at every corner (design notes, "Seven reads resolved
instead of 32"). The split is the smallest over the seven.

| Row | Limit | View | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| function_typical, bits wrong | 0 | extracted | 0 | | | | |
| function, bits wrong | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| access_time, ns | at most 4.0 | extracted | 1.486 | 2.473 | 1.137 | 1.849 | 1.286 |
| access_time_typical, ns (stretch) | at most 2.5 | extracted | 1.486 | | | | |
| read_power, mW | at most 1.2 | extracted | 0.869 | | | | |
| split_CORNER, mV (smaller of bitlines and latch nodes at SAE) | see the next row | extracted | 229.3 | 186.4 | 267.1 | 189.3 | 262.4 |
| split over offset spec (goal) | at least 1.2 | extracted | 6.60 | 6.16 | 7.15 | 6.45 | 6.65 |
| offset_mean_CORNER, mV | -80 to 0 | extracted | -20.14 | -15.64 | -22.68 | -14.54 | -25.03 |
| offset_sigma_CORNER, mV | at most 13.1 | extracted | 2.39 | 2.39 | 2.40 | 2.43 | 2.37 |
| offset spec, abs(mean) + 6.1 sigma, mV (goal) | at most 80 (60, stretch) | extracted | 34.7 | 30.2 | 37.4 | 29.3 | 39.5 |
| aged_skew_mean and sigma, mV | recorded | extracted | 10.69, 2.45 | | | | |
| aged_balanced_mean and sigma, mV | recorded | extracted | 31.05, 2.43 | | | | |
| aged improvement, 1 - skewed spec / balanced spec (goal) | at least 0.15 | extracted | 0.441 | | | | |
| powerdown_current, uA | at most 30 | extracted | 1.51 | 1.22 | 25.02 | 1.33 | 2.89 |
| powerdown_data, bits wrong | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| wake_time, ns | at most 20 | extracted | 8.36 | 8.58 | 8.29 | 8.46 | 8.30 |
| wake_bitlines, mV | at most 20 | extracted | 0 | 0.026 | 0.43 | 0 | 0.013 |
| wake_read, bits wrong | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| model_mean_CORNER, mV | recorded | model | -19.97 | -14.89 | -21.79 | -13.53 | -26.49 |
| model error against offset_mean_CORNER, mV (goal) | at most 3 | model | 0.17 | 0.75 | 0.89 | 1.01 | 1.46 |
| sequencer_bench, failures | 0 | RTL | 0 | | | | |
| sequencer_reset, unknown outputs | 0 | RTL | 0 | | | | |
| flow_setup, ns | at least 0 | stock flow | 3.179 | | | | |
| flow_hold, ns | at least 0 | stock flow | 0.118 | | | | |
| flow_violations | 0 | stock flow | 0 | | | | |

The offset spec meets the 60 mV stretch at every corner, the worst being 39.5 mV at sf_hot, and the
smallest split, 186.4 mV at ss_cold, is six times the offset spec there. The aged rows give both
amplifiers one mismatch draw and 30 mV on the pair that a read-1 stresses; the skewed spec is
25.6 mV against 45.9 mV for the balanced amplifier, an improvement of 44.1%. At time zero the
balanced amplifier has a mean of +0.62 mV and a sigma of 2.84 mV at tt. The sequencer's flow rows
are timed over the slow and fast Liberty corners with a 5% derate. The model's mean is within
1.5 mV of the transistors' 40-sample mean at every corner (the model section below). This holds
for the first read from the idle state. Against back-to-back reads the model's mean misses the
specification's 3 mV. The macro's
area is a floorplan estimate of 8,166 um2, 0.0314 bit/um2 (the hold delays added about 220 um2), against 0.0430 bit/um2 for the kit's
OpenRAM macro sky130_sram_1kbyte_1rw1r_32x256_8 (479.78 um by 397.5 um for 8 kbit);
`python3 -m wursense.area --table` gives its parts (the array at a 3.0 um by 2.5 um logic-rule
cell, the drawn column pairs, the kit cells' Liberty areas, and the hand-drawn periphery's
transistor footprints at the drawn core's density). doc/datasheet.md is made by `make datasheet`
from this run and the make timing run of its datasheet's Input timing section.

The project's own rows and goals, from the same run (the offset benches drive their slice through a
copy of the replica column, loaded as in the macro, and their SAE edge and SAISO-to-SAE lag are held
to within 10% of the pattern bench's). Amplifier 1 of each column pair is measured in the same
transients as amplifier 0, which the locked rows keep, and the pair goals take the worse of the two:

| Row | Limit | View | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| offset1_mean_CORNER, mV | -80 to 0 | extracted | -20.12 | -15.43 | -23.05 | -14.35 | -25.23 |
| offset1_sigma_CORNER, mV | at most 13.1 | extracted | 2.52 | 2.51 | 2.54 | 2.56 | 2.50 |
| offset spec of the pair, the worse amplifier, mV (goal) | at most 80 | extracted | 35.5 | 30.7 | 38.6 | 30.0 | 40.5 |
| split over the pair's offset spec (goal) | at least 1.2 | extracted | 6.46 | 6.06 | 6.93 | 6.32 | 6.48 |
| samples whose search ended undecided, both amplifiers | recorded | extracted | 0 | 0 | 0 | 0 | 0 |
| aged_skew1 and aged_balanced1, mean and sigma, mV | recorded | extracted | 10.70, 2.58; 31.31, 2.54 | | | | |
| aged improvement of amplifier 1 (goal) | at least 0.15 | extracted | 0.435 | | | | |
| balanced1_mean and sigma, mV | recorded | extracted | 1.11, 2.60 | | | | |
| q_hold_pattern: largest excursion of a holding Q bit through a read, % of VDD | at most 10 | extracted | 2.25 | 2.05 | 2.37 | 2.09 | 2.38 |
| q_hold_powerdown: the same, reads of the same word and of a word sharing half its bits, % of VDD | at most 10 | extracted | 2.30 | 2.06 | 2.37 | 2.12 | 2.35 |
| output_hold: bits of Q that change during writes after a read | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| isolation_first: SAE at 0.2 VDD after SAISO at 0.8 VDD, ps | at least 0 | extracted | 29.1 | 63.2 | 12.8 | 53.1 | 17.2 |
| wake_from_discharged: VDDP at release, mV | at most 200 | extracted | 56.2 | 41.0 | (0.55 V, not held) | 49.8 | 116.4 |
| SAE edge 10 to 50%, offset bench / pattern bench, ps | within 10% | extracted | 97.5 / 102.8 | 140.1 / 147.1 | 84.6 / 90.6 | 102.8 / 107.7 | 97.7 / 107.0 |
| SAISO 50% to SAE 50%, offset bench / pattern bench, ps | within 10% | extracted | 144.9 / 151.7 | 223.2 / 235.5 | 117.0 / 122.3 | 172.2 / 181.5 | 135.6 / 144.5 |
| model split against the pattern bench's smallest, relative difference (goal) | at most 0.25 | model | 0.092 | 0.058 | 0.085 | 0.119 | 0.015 |

A holding bit of Q moves by at most 2.4% of VDD while the amplifiers regenerate. Setup and hold of
the inputs are not CI rows; they are characterised by `make timing` (the datasheet's Input timing).
Every input but PD passes a delay gate on its way to its latch, so that a register on the same
clock can drive it (design notes, "Hold longer than a fast register's clock-to-Q"). In the make
timing run of a fresh clone of 3c25251 the largest hold is 0.203 ns at ss_cold, and the kit
flop's simulated clock-to-Q leaves a margin of 0.066 ns there and more at the other four corners
of the run. The delay gates cost no access time with the inputs set up as the benches apply them
(2.473 ns at ss_cold against 2.468 ns in the CI run of a52d315, before them), 89 ps at ss_cold with
the address at its setup (2.552 against 2.463 ns in the same make timing run), and raised the read
power at tt from 0.837 to 0.869 mW.

### The drawn core

![column_pair](doc/img/column_pair.png) ![column_pair_balanced](doc/img/column_pair_balanced.png)

layout/column_pair.py draws column_pair and column_pair_balanced with klayout.db: two columns of
precharge and equalize, write drivers and sense amplifiers at the 3.0 um bitcell column pitch that
the script states, 6.0 um by 50.93 um, 305.6 um2 each. Each amplifier's Mdown and Mup pairs are
cross-quads (two fingers a side) with poly dummies beside every matched row, SAOUT and SAOUTB run
on the same layers with mirrored routes, and the three skew pfets of the skewed cell sit on SAOUT in
space that the balanced cell leaves empty. signoff/core.toml judges both cells: zero DRC errors in
the kit's KLayout deck and in Magic's full rules, an LVS match in netgen, capacitance-only
extraction, and the row core_read (both columns read +60 and -60 mV through the extracted core at
every corner: 0 errors). In the same CI run it ended SIGNOFF PASS, and the planted layout fault (a
via left out of SAOUTB's bridge) failed LVS as it must.

The KLayout deck that signoff runs does not hold the kit's implant enclosure rules (psdm and nsdm
around diffusion, psd.5a and nsd.5a, and around tap, psd.5b and nsd.5b, 0.125 um except at a
butting edge). `make layout` therefore runs layout/implants.py on both cells after drawing them and
fails on any marker. Every tap stops 0.2 um inside the cell's sides, so its implant encloses its
ends by more than the rule, and two pairs abutted leave 0.4 um between their taps. The check's tests draw
the planted case tests/faults/tap_at_side.patch (the amplifiers' VSS band tap out to the sides) and
expect four psd.5b markers in each cell.

The extracted latch nodes carry about 5.9 fF of wiring each (amplifier 0; 5.6 fF in amplifier 1).
In the balanced cell the two nodes of an amplifier differ by 0.005 fF in total and by under 0.002 fF
to any net but the bitlines and the two supplies; in the skewed cell SAOUT carries 0.29 fF more, the
skew devices' own wiring. The extracted core's built-in offset against the schematic's, as 40-seed
means (the extracted ones from the CI run, the schematic ones from
`signoff sim signoff/sram16x16.toml offset --samples 40 --schematic` and the same for the balanced
bench at tt, in the CI run's clone of e9dfa1f; each mean has a standard error of about 0.4 mV):

| Corner | Skewed, extracted, mV | Skewed, schematic, mV | Difference, mV |
|---|---|---|---|
| tt | -20.14 | -22.27 | +2.13 |
| ss_cold | -15.64 | -17.40 | +1.75 |
| ff_hot | -22.68 | -23.77 | +1.09 |
| fs_cold | -14.54 | -15.43 | +0.89 |
| sf_hot | -25.02 | -27.72 | +2.70 |

The balanced amplifier reads +0.62 mV extracted and -0.03 mV on the schematic at tt. The skew
itself is smaller on the drawn core, because the drawn wiring adds to both nodes' capacitance and
so lowers n Cd/CL; the rows it serves still hold with margin, so it was not retuned. How the drawing
was made to add no offset of its own (an earlier drawing gave the balanced amplifier -1.6 to
-2.0 mV) is in the design notes, with what is left: with the mismatch off, amplifier 0 of the
balanced cell reads +0.39 mV at tt and amplifier 1 -0.08 mV, against -0.08 mV on the schematic.
The offset, balanced and aged benches measure both amplifiers of the column pair in the same
transients; amplifier 1 has rows of its own beside the locked rows of amplifier 0.

### The model

wursense.model gives the skewed amplifier's offset, the bitline split and the read failure rate at a
corner from parameters that the model bench measures there (characterise/model_parameters.toml,
written by `make model-parameters` from one run of the bench at the five corners):

    python -m wursense.model spec --skew 0.1 --read1 0.8 --corner tt

- Built-in mean, after "Mitigation of Sense Amplifier Degradation Using Skewed Design", Section
  III.B, equation (3), with the discharge depth VDD/2 replaced by the latch's effective overdrive:
  mu0 = -(Veff/2) s/(1 + s), s = n Cd/CL. CL and CL + n Cd are the small-signal capacitances of
  SAOUTB and SAOUT, averaged over their fall from VDD to the latch's metastable point. Veff is found
  from the balanced cell with one skew device added, against the balanced cell, both drawn, so the
  model's mean for the product's three devices is a prediction from one. This holds for the first
  read from the idle state. Against back-to-back reads the model's mean misses the specification's
  3 mV.
- Aging: a device group stressed for a duty d shifts by dVth(d) = 30 mV d^(1/6). The power law in
  stress time is that of "SRAM Read Performance Degradation under Asymmetric NBTI and PBTI Stress",
  Section III; the exponent 1/6 is the reaction-diffusion value, and scaling the stress time by the
  duty neglects recovery. Both are assumptions of this model, not measurements. A read-1 fraction r
  stresses Mup on SAOUT and Mdown on SAOUTB for r, and the other pair for 1 - r, and each group moves
  the offset by its measured sensitivity. Under this law the two pairs age nearly alike well before
  r = 1 (at r = 0.8 the net shift is a fifth of the full one), so the drawn skew pays off only for
  workloads very close to all ones; the paper's own workload study has only r = 0.5 and r = 1.
- Spread: sigma^2 is the sum over device groups of (S sigma_f)^2/m, with S the offset's sensitivity
  to a common delvto on the group's m fingers (a 30 mV shift, bisected at the corner; the tail, skew devices and output inverters, which moved it by under a code, are left out) and sigma_f one
  finger's delvto sigma from the kit's draw (400 instances of each size in one run).
- Input noise, an estimate: .noise of the amplifier in its sensing state (pass gates on, latch off,
  the bench's 20 kohm bitline source), the output noise on the two latch nodes integrated from 1 kHz
  to 100 GHz and divided by the gain from BL. It is close to sqrt(2kT/C) of the nodes and is added
  to the spread in quadrature.
- Split: the model bench simulates a read of row 0 from the clock as the macro wires it and
  takes the row's wordline against time, SAISO's and SAE's crossings, and the cell's read current
  against its wordline (a DC sweep of the bitcell). The bitline falls at I_cell(V_WL(t))/C_BL, and
  the low latch node follows it through the pmos pass gate, triode while the drop across it is below
  its overdrive and saturated beyond, while SAISO ramps up and closes it. The split is the smaller
  of the bitline's at SAE and the latch nodes', the latter less the share that the high node follows.
- Read failure: per read and column, r Q((split - mu)/sigma) + (1 - r) Q((split + mu)/sigma); per
  read of the macro, 1 - (1 - p)^16. The Gaussian tail is taken to 8 sigma of margin and no
  further: where the smaller margin passes 8 sigma the figure is printed as a bound, below Q(8) =
  6.2e-16 per read and column, with its margin in sigma.


From the CI run (model figures from its model bench, transistor figures from its offset, aged and
pattern benches, all on the extracted core):

| Figure | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| model mean / transistors' 40-sample mean, mV | -19.97 / -20.14 | -14.89 / -15.64 | -21.79 / -22.68 | -13.53 / -14.54 | -26.49 / -25.03 |
| model sigma (with noise) / transistors' 40-sample sigma, mV | 2.99 / 2.39 | 2.99 / 2.39 | 2.97 / 2.40 | 3.03 / 2.43 | 2.94 / 2.37 |
| input noise estimate, mV rms | 0.45 | 0.39 | 0.52 | 0.39 | 0.51 |
| model split / pattern bench's smallest split, mV | 250.5 / 229.3 | 197.2 / 186.4 | 289.8 / 267.1 | 211.9 / 189.3 | 266.4 / 262.4 |
| smaller margin of the read, split against the offset, sigma | 76.3 | 60.4 | 88.8 | 64.9 | 80.3 |
| model read failure per read and column (r = 0.8, time zero) | below 6.2e-16 | below 6.2e-16 | below 6.2e-16 | below 6.2e-16 | below 6.2e-16 |

The model's sigma is 6 to 11% above make mc's 200-sample sigmas (2.70 to 2.86 mV over both
amplifiers) and about 25% above the CI run's 40-sample ones of amplifier 0. Its aged mean at tt under the aged bench's own condition
(30 mV on the pair a read 1 stresses, none on the other) is +10.81 mV against the aged bench's
+10.69 mV; since the model adds the same delvto shifts that the bench applies, this shows only that
the offset is linear in them up to 30 mV, not that the aging law holds. The model's split is 1.5 to
11.9% above the pattern bench's smallest split on the resolved grid (goal at most 25%), from a read
deck of one row with the macro's own wordline and sense timing (design notes, "Model split above
the pattern bench's"). Every margin is 60 sigma or more, far beyond where the offset's Gaussian tail
is known, so the failure rate is printed only as the bound Q(8); the split rows on the transistors
are what the specification holds.

### make mc

One run of `make mc JOBS=4` in a fresh clone of commit b753148, on 2026-12-24, whose drawing and
sense path are those of the CI run (the hold delays added since drive none of the slice's nets): 200 fixed-seed samples of each amplifier of the skewed and the
balanced column pair at every corner, both amplifiers of a pair in the same transients, with the
column pairs extracted. The 2,000 runs took 144 CPU minutes.

| Cell | Amplifier | Corner | Samples | Mean, mV | Sigma, mV | Sigma, 90% interval, mV | Spec, mV | Undecided |
|---|---|---|---|---|---|---|---|---|
| skewed | 0 | tt | 200 | -20.12 | 2.73 | 2.52 to 2.97 | 36.7 | 0 |
| skewed | 0 | ss_cold | 200 | -15.68 | 2.70 | 2.50 to 2.95 | 32.2 | 0 |
| skewed | 0 | ff_hot | 200 | -22.55 | 2.75 | 2.54 to 3.00 | 39.3 | 0 |
| skewed | 0 | fs_cold | 200 | -14.57 | 2.75 | 2.54 to 2.99 | 31.3 | 0 |
| skewed | 0 | sf_hot | 200 | -24.91 | 2.71 | 2.50 to 2.95 | 41.4 | 0 |
| skewed | 1 | tt | 200 | -20.77 | 2.80 | 2.58 to 3.05 | 37.8 | 0 |
| skewed | 1 | ss_cold | 200 | -16.10 | 2.82 | 2.60 to 3.07 | 33.3 | 0 |
| skewed | 1 | ff_hot | 200 | -23.59 | 2.76 | 2.55 to 3.01 | 40.4 | 0 |
| skewed | 1 | fs_cold | 200 | -15.04 | 2.86 | 2.64 to 3.11 | 32.5 | 0 |
| skewed | 1 | sf_hot | 200 | -25.79 | 2.74 | 2.53 to 2.99 | 42.5 | 0 |
| balanced | 0 | tt | 200 | 0.26 | 2.65 | 2.45 to 2.89 | 16.4 | 0 |
| balanced | 0 | ss_cold | 200 | 0.13 | 2.63 | 2.43 to 2.87 | 16.2 | 0 |
| balanced | 0 | ff_hot | 200 | 0.47 | 2.62 | 2.42 to 2.85 | 16.4 | 0 |
| balanced | 0 | fs_cold | 200 | 0.18 | 2.66 | 2.46 to 2.91 | 16.4 | 0 |
| balanced | 0 | sf_hot | 200 | 0.37 | 2.61 | 2.41 to 2.84 | 16.3 | 0 |
| balanced | 1 | tt | 200 | 0.43 | 2.69 | 2.49 to 2.93 | 16.8 | 0 |
| balanced | 1 | ss_cold | 200 | 0.49 | 2.70 | 2.50 to 2.95 | 17.0 | 0 |
| balanced | 1 | ff_hot | 200 | 0.23 | 2.64 | 2.44 to 2.88 | 16.3 | 0 |
| balanced | 1 | fs_cold | 200 | 0.47 | 2.76 | 2.55 to 3.01 | 17.3 | 0 |
| balanced | 1 | sf_hot | 200 | 0.33 | 2.63 | 2.43 to 2.87 | 16.4 | 0 |

Spec is abs(mean) + 6.1 sigma; the sigma interval is two-sided, from chi-square on 199 degrees of
freedom. Undecided counts the samples whose bisection ended at a step where the latch did not decide
(design notes); there were none in this run. Amplifier 1, whose bitlines pass amplifier 0 stacked,
sits 0.4 to 1.0 mV further from zero and up to 0.12 mV wider than amplifier 0, and its worst spec is
42.5 mV at sf_hot, inside the 60 mV stretch. The balanced amplifiers' means are within 0.5 mV of zero
at every corner. An earlier run on the drawing of e9dfa1f stopped when one balanced sample at ss_cold
hung at its trip point for 30 ns, and one of this drawing before the run stopper was moved failed
one sample at fs_cold that ended on the decision line (design notes).

### CPU

CPU minutes of each bench in the CI run of commit 88b1d03 (`.ci/run` in a fresh clone, empty HOME,
../shared beside it, nothing else running), from the records that each run leaves
(scripts/cpu_report.py, printed at the end of the run), beside the CI run of a52d315, which resolved
all 32 reads of the pattern bench. The whole run took 126.0 CPU minutes of simulation, 124.7 CPU
minutes of user time in all and 21.5 minutes on 8 cores, inside the 130 CPU minutes and 30 minutes
that the project holds CI to. The slowest runs were the pattern bench at ss_cold, 14.3 CPU minutes,
and the powerdown bench at ss_cold, 8.0. Each ngspice run of the macro holds 2.9 GB of memory, so
the eight that signoff starts at once on 8 cores took 22.9 GB of the machine's 23.5 GiB, with
1.3 GB left; a first run, of commit 11d84d0, beside another simulation lost four runs to the
out-of-memory killer (design notes). The area bench leaves no CPU record; it runs no simulation.

| Bench | Runs | CPU minutes (88b1d03) | CPU minutes (a52d315) |
|---|---|---|---|
| pattern | 5 | 63.2 | 83.0 |
| powerdown | 5 | 35.3 | 31.1 |
| offset | 200 | 13.2 | 10.9 |
| model | 5 | 4.5 | 3.6 |
| aged | 40 | 3.0 | 2.4 |
| offset (fault skew_on_saoutb) | 40 | 2.3 | 2.0 |
| balanced | 40 | 1.7 | 1.7 |
| seqflow | 1 | 1.4 | 1.4 |
| model (fault bitcell_pass_gate_node) | 1 | 0.9 | 0.8 |
| sequencer | 1 | 0.2 | 0.2 |
| sequencer (fault ready_early) | 1 | 0.3 | 0.3 |
| all | 340 | 126.0 | 137.4 |

The same benches vary by 10 to 15% between runs on this machine with no change (the powerdown
bench, unchanged but for the hold delays, took 35.3 against 31.1). Outside CI, the make mc run
above took 144 CPU minutes, the make corners run of the corners document 239 CPU minutes (24
runs), and the make resolved run of a clone of 23debf3 143 CPU minutes (10 runs, each bench at
ss_cold the slowest: pattern 20.7 and powerdown 14.1).

## Using it

Three commands do all the set-up on a fresh machine and run everything:

    python3 -m pip install -r requirements.txt   # matplotlib, for the datasheet's plots
    make typical    # checkerboard and its inverse at tt, 1.8 V, 27 C; ends with the access time (CLK to Q)
    make test       # the Python tests, then signoff on the drawn core and on the macro, each whole

The model answers without a simulation, from the committed parameters of the five corners:

    python -m wursense.model spec --skew 0.1 --read1 0.8 --corner tt

Other targets:

| Target | What it does |
|---|---|
| `make corners` | the pattern, then the powerdown bench (power-down, retention, wake-up), at the eight ss and ff crossings of 1.62/1.98 V and -40/125 C, fs_cold, sf_hot and the two passive crossings; one table with a pass or miss for each row, non-zero exit on a miss |
| `make resolved` | the pattern and powerdown benches with every read on the bounded step, at the five locked corners; shows that the reads that CI resolves set the split, the access time and the holding bits' excursion |
| `make mc` | offset mean, sigma, spec and the 90% interval of sigma, skewed and balanced, at every corner from 200 fixed-seed samples |
| `make aging` | both amplifiers aged by 30 mV at tt, with one mismatch draw |
| `make layout` | draws column_pair and column_pair_balanced with klayout.db into build/layout, then holds both to the kit's implant enclosure rules (layout/implants.py); a marker fails |
| `make extract` | Magic's capacitance-only extraction and netgen LVS of both cells; prints where the netlists are |
| `make layout-png` | the pictures in doc/img |
| `make views` | rebuilds the generated netlists and stimulus into build/views (`make update-views` copies them into place) |
| `make model-parameters` | the model bench at the five corners; writes characterise/model_parameters.toml, which wursense.model reads |
| `make timing` | setup and hold of A, D, EN, WE and PD on the whole macro, by bisection in 20 ps codes, the read access time with the address at its setup, and the clock-to-Q of the kit flop that drives the inputs, at ss_cold, tt, ff_hot, ff_high_cold and ss_low_hot; one table |
| `make datasheet` | doc/datasheet.md and its plots from the runs that `make test` leaves (MACRO=, CORE=, CORNERS= and TIMING= name other run folders) |

The project needs these tools, all present on the machine: signoff (the project's sign-off
command), ngspice, KLayout with its Python module (in $PYTHON_EXE), Magic, netgen, Yosys with
read_slang, Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, and the
sky130A kit in $PDK_ROOT. The other Python code uses the standard library of Python 3.11 and
matplotlib for the datasheet. Only a run of signoff whose last line is SIGNOFF PASS is signed off.

## Where things are

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; array.spice and sequencer.spice are generated by `make views` |
| layout/ | the klayout.db script that draws the column pair core, its implant enclosure check, and the script of its pictures |
| rtl/, tb/, flow/ | the sequencer, its self-checking bench and its stock-flow script |
| benches/ | the pattern and powerdown decks, their shared drivers, loads and probes, the generated stimulus, and the drawn core's read deck |
| characterise/ | configurations run by hand (the crossings, the benches with every read resolved, the kit's mismatch draw per device size, the latch sensitivity, the setup and hold search) and the model's generated parameter file |
| wursense/ | offset extraction and aging (offset, netlist), the model and its bench (model, model_bench), the area estimate, the bench schedules and stimulus, the waveform measurements, the corners and mismatch tables, the draw and sensitivity benches, the setup and hold search (setup_hold) and the kit flop's clock-to-Q (liberty) |
| scripts/ | generators of views, the CPU report, the nominal-offset rerun and the datasheet |
| tests/ | unit tests; tests/cases holds their inputs and tests/faults the planted faults |
| signoff/ | the macro's and the drawn core's configurations, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the design notes, the corners document and the pictures |
