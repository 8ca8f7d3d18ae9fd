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

Every figure below is from one CI run: `.ci/run` in a fresh clone of commit 85ccc4d, with an empty
HOME and ../shared beside it, on 2026-12-23. `signoff run signoff/core.toml` ends SIGNOFF PASS and
`signoff run signoff/sram16x16.toml` ends SIGNOFF OPEN, with only the model's goals open (they stand
in signoff/pending). In the View column, "extracted" means that the run simulated both column pairs
(precharge, write drivers and sense amplifiers) as Magic's capacitance-only extraction of their
layout, with the mismatch draw on the extracted devices; the array, replica, decoder, wordline
drivers, control, header, output latches and sequencer are schematics with estimated wire loads.
signoff's own table calls these rows "on the schematic", because not every cell is drawn. Mismatch
rows use 40 fixed-seed samples. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
passives), ff_hot (ff, 1.98 V, 125 C, low passives), fs_cold (fs, 1.62 V, -40 C) and sf_hot (sf,
1.98 V, 125 C).

| Row | Limit | View | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| function_typical, bits wrong | 0 | extracted | 0 | | | | |
| function, bits wrong | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| access_time, ns | at most 4.0 | extracted | 1.573 | 2.509 | 1.145 | 1.935 | 1.397 |
| access_time_typical, ns (stretch) | at most 2.5 | extracted | 1.573 | | | | |
| read_power, mW | at most 1.2 | extracted | 0.836 | | | | |
| split_CORNER, mV (smaller of bitlines and latch nodes at SAE) | see the next row | extracted | 198.9 | 69.9 | 171.2 | 114.8 | 267.4 |
| split over offset spec (goal) | at least 1.2 | extracted | 5.36 | 2.18 | 4.29 | 3.66 | 6.35 |
| offset_mean_CORNER, mV | -80 to 0 | extracted | -22.49 | -17.54 | -25.34 | -16.46 | -27.71 |
| offset_sigma_CORNER, mV | at most 13.1 | extracted | 2.40 | 2.39 | 2.39 | 2.44 | 2.36 |
| offset spec, abs(mean) + 6.1 sigma, mV (goal) | at most 80 (60, stretch) | extracted | 37.1 | 32.1 | 39.9 | 31.3 | 42.1 |
| aged_skew_mean and sigma, mV | recorded | extracted | 8.35, 2.44 | | | | |
| aged_balanced_mean and sigma, mV | recorded | extracted | 28.94, 2.43 | | | | |
| aged improvement, 1 - skewed spec / balanced spec (goal) | at least 0.15 | extracted | 0.468 | | | | |
| powerdown_current, uA | at most 30 | extracted | 1.51 | 1.23 | 24.93 | 1.33 | 2.89 |
| powerdown_data, bits wrong | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| wake_time, ns | at most 20 | extracted | 8.36 | 8.58 | 8.29 | 8.46 | 8.30 |
| wake_bitlines, mV | at most 20 | extracted | 0 | 0.013 | 0.43 | 0 | 0.016 |
| wake_read, bits wrong | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| model_mean_CORNER, mV, and the model error (goal) | within 3 mV | model | not built | not built | not built | not built | not built |
| sequencer_bench, failures | 0 | RTL | 0 | | | | |
| sequencer_reset, unknown outputs | 0 | RTL | 0 | | | | |
| flow_setup, ns | at least 0 | stock flow | 3.179 | | | | |
| flow_hold, ns | at least 0 | stock flow | 0.118 | | | | |
| flow_violations | 0 | stock flow | 0 | | | | |

The offset spec meets the 60 mV stretch at every corner, the worst being 42.1 mV at sf_hot, and at
the skew crossings too (the corners document). The aged rows give both amplifiers one mismatch
draw and 30 mV on the pair that a read-1 stresses; the skewed spec is 23.2 mV against 43.7 mV for
the balanced amplifier, an improvement of 46.8%. At time zero the balanced amplifier has a mean of
-1.55 mV and a sigma of 2.83 mV at tt. The sequencer's flow rows are timed over the slow and fast
Liberty corners with a 5% derate. The model's rows have no figure, because the model is not built;
they and every other open item stand in signoff/pending.

The project's own rows and goals, from the same run (the offset benches drive their slice through a
copy of the replica column, loaded as in the macro, and their SAE edge and SAISO-to-SAE lag are held
to within 10% of the pattern bench's):

| Row | Limit | View | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| output_hold: bits of Q that change during writes after a read | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| isolation_first: SAE at 0.2 VDD after SAISO at 0.8 VDD, ps | at least 0 | extracted | 29.6 | 64.3 | 13.0 | 54.0 | 17.6 |
| wake_from_discharged: VDDP at release, mV | at most 200 | extracted | 54.5 | 39.2 | (0.55 V, not held) | 47.5 | 116.5 |
| SAE edge 10 to 50%, offset bench / pattern bench, ps | within 10% | extracted | 97.3 / 103.0 | 139.8 / 146.4 | 84.4 / 91.1 | 102.6 / 106.5 | 97.5 / 107.5 |
| SAISO 50% to SAE 50%, offset bench / pattern bench, ps | within 10% | extracted | 145.1 / 151.7 | 223.5 / 234.4 | 117.1 / 122.6 | 172.5 / 179.6 | 135.8 / 144.6 |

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

The extracted latch nodes carry 7.7 to 8.3 fF of wiring; in the balanced cell the two nodes of an
amplifier differ by 0.03 fF, in the skewed cell SAOUT is 0.33 fF heavier. The extracted core's
built-in offset against the schematic's, as 40-seed means of the skewed amplifier (the schematic
from `signoff sim signoff/sram16x16.toml offset --corner CORNER --samples 40 --schematic` on the
tree of commit bc2a640, whose offset bench took a 10 ps step; each mean has a standard error of
about 0.4 mV):

| Corner | Extracted (CI run), mV | Schematic, mV | Difference, mV |
|---|---|---|---|
| tt | -22.49 | -22.34 | -0.15 |
| ss_cold | -17.54 | -17.50 | -0.04 |
| ff_hot | -25.34 | -23.93 | -1.41 |
| fs_cold | -16.46 | -15.48 | -0.98 |
| sf_hot | -27.71 | -27.93 | +0.22 |

The differences are within about 2.5 standard errors of the difference, and no row needed a retune
on the extracted core.

### make mc

One run of `make mc JOBS=7` in a fresh clone of commit 69d4ac1 (whose benches are those of the CI
run's commit), with the column pairs extracted: 200 fixed-seed samples of each amplifier at every
corner.

| Amplifier | Corner | Samples | Mean, mV | Sigma, mV | Sigma, 90% interval, mV | Spec, mV |
|---|---|---|---|---|---|---|
| skewed | tt | 200 | -22.46 | 2.72 | 2.52 to 2.97 | 39.1 |
| skewed | ss_cold | 200 | -17.56 | 2.70 | 2.50 to 2.95 | 34.1 |
| skewed | ff_hot | 200 | -25.18 | 2.75 | 2.54 to 2.99 | 41.9 |
| skewed | fs_cold | 200 | -16.48 | 2.75 | 2.54 to 2.99 | 33.2 |
| skewed | sf_hot | 200 | -27.60 | 2.71 | 2.50 to 2.95 | 44.1 |
| balanced | tt | 200 | -1.88 | 2.63 | 2.43 to 2.87 | 17.9 |
| balanced | ss_cold | 200 | -1.63 | 2.62 | 2.43 to 2.86 | 17.6 |
| balanced | ff_hot | 200 | -1.86 | 2.62 | 2.42 to 2.85 | 17.8 |
| balanced | fs_cold | 200 | -1.59 | 2.66 | 2.46 to 2.90 | 17.8 |
| balanced | sf_hot | 200 | -1.99 | 2.61 | 2.41 to 2.85 | 17.9 |

Spec is abs(mean) + 6.1 sigma; the sigma interval is two-sided, from chi-square on 199 degrees of
freedom. The CI run's 40-sample sigmas (2.36 to 2.44 mV) fall just below these intervals, so the CI
figures read about 0.3 mV low in sigma and 2 mV low in spec; on 200 samples the worst spec is
44.1 mV at sf_hot, still inside the 60 mV stretch. The balanced amplifier's mean of -1.6 to -2.0 mV
is about ten standard errors from zero at every corner, where the balanced schematic reads -0.03 mV
(40 samples at tt, commit a2721e5): the drawn cell adds about -1.5 to -1.9 mV of its own. Its cause
is not found yet (design notes) and it stands in signoff/pending.

### CPU

CPU minutes of each bench in the CI run of the final commit baa17d1 (`.ci/run` in a fresh clone,
empty HOME, ../shared beside it; its figures were identical to those above), from the records that
each run leaves (scripts/cpu_report.py, printed at the end of the run). The whole run took 82.2 CPU
minutes of simulation plus under a minute for the drawn core's DRC, LVS, extraction, read deck and
layout fault, 81 CPU minutes of user time in all and 12.2 minutes on 8 cores; on 2 cores that is
about 45 minutes. Two earlier runs of commit 85ccc4d, with the same figures, took 113.7 CPU minutes
(beside a make mc run) and 104.0 (with no run of the project's beside it, on the shared machine), so
contention on this machine moves the CPU time by up to a quarter and the 100-minute budget holds
only with that margin.

| Bench | Runs | CPU minutes (baa17d1) | CPU minutes (85ccc4d, second run) |
|---|---|---|---|
| pattern | 5 | 36.2 | 46.3 |
| powerdown | 5 | 19.0 | 23.3 |
| offset | 200 | 17.5 | 23.3 |
| aged | 40 | 3.1 | 3.5 |
| offset (fault skew_on_saoutb) | 40 | 2.3 | 3.1 |
| balanced | 40 | 2.6 | 2.8 |
| seqflow | 1 | 1.2 | 1.3 |
| sequencer | 1 | 0.2 | 0.2 |
| sequencer (fault ready_early) | 1 | 0.2 | 0.2 |
| all | 333 | 82.2 | 104.0 |

## Using it

Two commands do all the set-up on a fresh machine and run everything:

    make typical    # checkerboard and its inverse at tt, 1.8 V, 27 C; ends with the access time (CLK to Q)
    make test       # the Python tests, then signoff on the drawn core and on the macro, each whole

Other targets:

| Target | What it does |
|---|---|
| `make corners` | the pattern, then the powerdown bench (power-down, retention, wake-up), at the eight ss and ff crossings of 1.62/1.98 V and -40/125 C, fs_cold, sf_hot and the two passive crossings; one table with a pass or miss for each row, non-zero exit on a miss |
| `make mc` | offset mean, sigma, spec and the 90% interval of sigma, skewed and balanced, at every corner from 200 fixed-seed samples |
| `make aging` | both amplifiers aged by 30 mV at tt, with one mismatch draw |
| `make layout` | draws column_pair and column_pair_balanced with klayout.db into build/layout |
| `make extract` | Magic's capacitance-only extraction and netgen LVS of both cells; prints where the netlists are |
| `make layout-png` | the pictures in doc/img |
| `make views` | rebuilds the generated netlists and stimulus into build/views (`make update-views` copies them into place) |

`make datasheet` is not built yet (see signoff/pending).

The project needs these tools, all present on the machine: signoff (the project's sign-off
command), ngspice, KLayout with its Python module (in $PYTHON_EXE), Magic, netgen, Yosys with
read_slang, Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, and the
sky130A kit in $PDK_ROOT. The other Python code uses the standard library of Python 3.11. Only a
run of signoff whose last line is SIGNOFF PASS is signed off.

## Where things are

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; array.spice and sequencer.spice are generated by `make views` |
| layout/ | the klayout.db script that draws the column pair core, and the script of its pictures |
| rtl/, tb/, flow/ | the sequencer, its self-checking bench and its stock-flow script |
| benches/ | the pattern and powerdown decks, their shared drivers, loads and probes, the generated stimulus, and the drawn core's read deck |
| characterise/ | configurations run by hand: the crossings, the kit's mismatch draw per device size, the latch sensitivity |
| wursense/ | offset extraction and aging (offset, netlist), the bench schedules and stimulus, the waveform measurements, the corners and mismatch tables, the draw and sensitivity benches |
| tests/ | unit tests; tests/cases holds their inputs and tests/faults the planted faults |
| signoff/ | the macro's and the drawn core's configurations, the locked limits and the pending list |
| doc/ | the design review, the design notes, the corners document and the layout pictures |
