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

Every figure below is from one CI run: `.ci/run` in a fresh clone of commit 02d87fc, with an empty
HOME, on 2026-12-23, which ends SIGNOFF OPEN. No block is drawn yet, so the analog figures are from
the schematic with estimated wire loads. Mismatch rows use 40 fixed-seed samples. The corners are
tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high passives), ff_hot (ff, 1.98 V, 125 C, low
passives), fs_cold (fs, 1.62 V, -40 C) and sf_hot (sf, 1.98 V, 125 C).

| Row | Limit | View | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| function_typical, bits wrong | 0 | schematic | 0 | | | | |
| function, bits wrong | 0 | schematic | 0 | 0 | 0 | 0 | 0 |
| access_time, ns | at most 4.0 | schematic | 1.469 | 2.402 | 1.163 | 1.855 | 1.300 |
| access_time_typical, ns (stretch) | at most 2.5 | schematic | 1.469 | | | | |
| read_power, mW | at most 1.2 | schematic | 0.606 | | | | |
| split_CORNER, mV (smaller of bitlines and latch nodes at SAE) | see the next row | schematic | 576.6 | 426.1 | 669.3 | 491.9 | 645.1 |
| split over offset spec (goal) | at least 1.2 | schematic | 9.39 | 8.13 | 10.17 | 9.54 | 9.13 |
| offset_mean_CORNER, mV | -80 to 0 | schematic | -27.26 | -20.57 | -29.77 | -18.60 | -35.67 |
| offset_sigma_CORNER, mV | at most 13.1 | schematic | 5.60 | 5.22 | 5.91 | 5.40 | 5.74 |
| offset spec, abs(mean) + 6.1 sigma, mV (goal) | at most 80 (60, stretch) | schematic | 61.4 | 52.4 | 65.8 | 51.5 | 70.7 |
| aged_skew_mean and sigma, mV | recorded | schematic | 2.70, 5.65 | | | | |
| aged_balanced_mean and sigma, mV | recorded | schematic | 30.32, 5.71 | | | | |
| aged improvement, 1 - skewed spec / balanced spec (goal) | at least 0.15 | schematic | 0.429 | | | | |
| powerdown_current, uA | at most 30 | schematic | 1.51 | 1.23 | 24.16 | 1.33 | 2.88 |
| powerdown_data, bits wrong | 0 | schematic | 0 | 0 | 0 | 0 | 0 |
| wake_time, ns | at most 20 | schematic | 8.36 | 8.58 | 8.29 | 8.46 | 8.30 |
| wake_bitlines, mV | at most 20 | schematic | 0 | 0.006 | 0.41 | 0 | 0.025 |
| wake_read, bits wrong | 0 | schematic | 0 | 0 | 0 | 0 | 0 |
| model_mean_CORNER, mV, and the model error (goal) | within 3 mV | model | not built | not built | not built | not built | not built |
| sequencer_bench, failures | 0 | RTL | 0 | | | | |
| sequencer_reset, unknown outputs | 0 | RTL | 0 | | | | |
| flow_setup, ns | at least 0 | stock flow | 3.179 | | | | |
| flow_hold, ns | at least 0 | stock flow | 0.118 | | | | |
| flow_violations | 0 | stock flow | 0 | | | | |

The stretch limit of 60 mV on the offset spec is missed at tt, ff_hot and sf_hot. The aged rows
give both amplifiers one mismatch draw and 30 mV on the pair that a read-1 stresses; the skewed
spec is 37.2 mV against 65.1 mV for the balanced amplifier. At time zero the balanced amplifier has
a mean of 0.30 mV and a sigma of 5.68 mV at tt. The sequencer's flow rows are timed over the slow
and fast Liberty corners with a 5% derate. The model's rows have no figure, because the model is
not built; they and every other open item stand in signoff/pending.

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| output_hold: bits of Q that change during writes after a read | 0 | 0 | 0 | 0 | 0 | 0 |
| isolation_first: SAISO ahead of SAE, ps | at least 0 | 53.6 | 86.7 | 44.5 | 76.7 | 53.2 |
| wake_from_discharged: VDDP at release, mV | at most 200 | 47.0 | 33.8 | (0.55 V, not held) | 42.3 | 123.1 |

CPU minutes of each bench in that run, from the records that each run leaves (scripts/cpu_report.py,
printed at the end of the run). The whole run took 73 CPU minutes and 12 minutes on 8 cores; on 2 cores that is about 40 minutes.

| Bench | Runs | CPU minutes |
|---|---|---|
| pattern | 5 | 35.7 |
| powerdown | 5 | 22.0 |
| offset | 200 | 9.1 |
| aged | 40 | 2.6 |
| balanced | 40 | 1.5 |
| seqflow | 1 | 1.3 |
| sequencer | 1 | 0.2 |
| fault skew_on_saoutb (offset) | 40 | 1.9 |
| fault ready_early (sequencer) | 1 | 0.2 |
| all | 333 | 74.5 |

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
