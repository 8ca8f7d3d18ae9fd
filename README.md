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

Each figure is from the schematic (no block is drawn yet), with estimated wire loads, and from
`signoff run signoff/sram16x16.toml` on commit 2a4c7f1. Mismatch rows use 40 fixed-seed samples.
The corners are those of the specification: tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
passives), ff_hot (ff, 1.98 V, 125 C, low passives), fs_cold (fs, 1.62 V, -40 C) and sf_hot (sf,
1.98 V, 125 C).

| Row | Limit | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| function, bits wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| clock to data out, ns | at most 4.0 (2.5 at tt, stretch) | 1.469 | 2.402 | 1.163 | 1.855 | 1.300 |
| read power at 100 MHz, mW | at most 1.2 | 0.606 | | | | |
| split at SAE, smaller of bitlines and latch nodes, mV | at least 1.2 times the offset spec | 576.6 | 426.1 | 669.3 | 491.9 | 645.1 |
| split over offset spec | at least 1.2 | 9.39 | 8.13 | 10.17 | 9.54 | 9.13 |
| skewed offset mean, mV | -80 to 0 | -27.26 | -20.57 | -29.77 | -18.60 | -35.67 |
| skewed offset sigma, mV | at most 13.1 | 5.60 | 5.22 | 5.91 | 5.40 | 5.74 |
| skewed offset spec, mV | at most 80 (60, stretch) | 61.4 | 52.4 | 65.8 | 51.5 | 70.7 |
| power-down current, uA | at most 30 | 1.51 | 1.23 | 24.16 | 1.33 | 2.88 |
| power-down data, bits wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| release to READY, ns | at most 20 | 8.36 | 8.58 | 8.29 | 8.46 | 8.30 |
| bitlines below VDD at READY, mV | at most 20 | 0 | 0.006 | 0.41 | 0 | 0.025 |
| first read after READY, bits wrong | 0 | 0 | 0 | 0 | 0 | 0 |

The bitline droop at READY was measured in that run but not accepted by signoff, which took the
sub-millivolt figure for one that lacks its unit's prefix; the bench now says that it is printed
in mV. The stretch limit of 60 mV on the offset spec is missed at tt, ff_hot and sf_hot.

Aged comparison at tt, both amplifiers with one mismatch draw and 30 mV on the pair that a read-1
stresses (40 samples): the skewed amplifier has a mean of 2.70 mV and a sigma of 5.65 mV, a spec of
37.2 mV; the balanced one has 30.32 mV and 5.71 mV, a spec of 65.1 mV. The skewed spec is 42.9%
below the balanced one, against at least 15%. At time zero the balanced amplifier has a mean of
0.30 mV and a sigma of 5.68 mV at tt.

The sequencer passes its self-checking bench in Icarus and Verilator with no failure and no
unknown output after reset, and the stock OpenROAD flow routes it with no violation, with 3.179 ns
of setup slack and 0.118 ns of hold slack over the slow and fast Liberty corners with a 5% derate.

The model's agreement rows have no figure yet, because the model is not built. Everything that is
not met or not built stands in signoff/pending.

## Using it

Two commands do all the set-up on a fresh machine and run everything:

    make typical    # checkerboard and its inverse at tt, 1.8 V, 27 C; prints tck_dout_ns among the figures
    make test       # the Python tests, then signoff run signoff/sram16x16.toml, whole

Other targets: `make corners` (the pattern at the four other corners, then power-down, retention
and wake-up at every corner), `make mc` (fixed-seed mismatch on the column slice: offset mean,
sigma and spec of the skewed amplifier at every corner and of the balanced one at tt), `make aging`
(both amplifiers aged at tt), `make views` (rebuilds the generated netlists and stimulus into
build/views; `make update-views` copies them into place). `make layout`, `make extract` and
`make datasheet` are not built yet.

The project needs these tools, all present on the machine: signoff (the project's sign-off
command), ngspice, Yosys with read_slang, Icarus Verilog, Verilator, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME, and the sky130A kit in $PDK_ROOT. The Python code uses the
standard library of Python 3.11. Only a run of signoff whose last line is SIGNOFF PASS is signed
off; today the run ends SIGNOFF OPEN, with every open item on the pending list.

## Where things are

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; array.spice and sequencer.spice are generated by `make views` |
| rtl/, tb/, flow/ | the sequencer, its self-checking bench and its stock-flow script |
| benches/ | the pattern and powerdown decks, their shared drivers, loads and probes, and the generated stimulus |
| wursense/ | offset extraction and aging (offset, netlist), the bench schedules and stimulus, the waveform measurements |
| tests/ | unit tests; tests/cases holds their inputs and tests/faults the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review and the design notes |
