# Corners and crossings

One run of `make corners JOBS=2` in a fresh clone of commit ecfb53c, on 2026-12-24, with the
column pairs simulated as extracted from their layout (capacitance only) and the hold delays in the
control block. It runs the pattern bench, then the powerdown bench (power-down, retention and
wake-up), at each corner below; the extra corners are in characterise/crossings.toml, which
includes the macro's configuration. Every row of the macro's configuration that these benches print
is judged at every corner; the last three columns are figures without a limit. The pattern bench
resolves seven of its 32 reads and the powerdown bench two of its 18 on a solver step held near
9 ps, a read whose step across a measured crossing exceeds 15 ps is refused rather than measured,
and the other reads count wrong bits only (design notes, "Seven reads resolved instead of 32"). The
24 runs took 239 CPU minutes, with five runs of make timing beside them.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high res and cap |
| ss_low_hot | ss | 1.62 V | 125 C | high |
| ss_high_cold | ss | 1.98 V | -40 C | high |
| ss_high_hot | ss | 1.98 V | 125 C | high |
| ff_low_cold | ff | 1.62 V | -40 C | low |
| ff_low_hot | ff | 1.62 V | 125 C | low |
| ff_high_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.98 V | 125 C | low |
| fs_cold | fs | 1.62 V | -40 C | typical |
| sf_hot | sf | 1.98 V | 125 C | typical |
| ff_hot_high_passives | ff | 1.98 V | 125 C | high (crossing) |
| ss_cold_low_passives | ss | 1.62 V | -40 C | low (crossing) |

| Corner | function, bits | access_time, ns | output_hold, bits | isolation_first, ps | powerdown_current, uA | powerdown_data, bits | wake_time, ns | wake_bitlines, mV | wake_read, bits | split_mv | read_power_mw | vddp_release_mv |
| limit | at most 0 | at most 4 | at most 0 | at least 0 | at most 30 | at most 0 | at most 20 | at most 20 | at most 0 | figure only | figure only | figure only |
| ss_cold | 0 pass | 2.473 pass | 0 pass | 63.2 pass | 1.225 pass | 0 pass | 8.584 pass | 0.02637 pass | 0 pass | 186.4 | 0.6827 | 41.03 |
| ss_low_hot | 0 pass | 2.26 pass | 0 pass | 66.55 pass | 1.756 pass | 0 pass | 8.601 pass | 0.527 pass | 0 pass | 184.4 | 0.7476 | 72.86 |
| ss_high_cold | 0 pass | 1.519 pass | 0 pass | 35.29 pass | 1.441 pass | 0 pass | 8.344 pass | 0.2914 pass | 0 pass | 249.8 | 1.074 | 40.67 |
| ss_high_hot | 0 pass | 1.601 pass | 0 pass | 41.71 pass | 2.314 pass | 0 pass | 8.419 pass | 1.389 pass | 0 pass | 230.8 | 1.229 | 80.49 |
| ff_low_cold | not measured | not measured | not measured | not measured | not measured | not measured | not measured | not measured | not measured | not measured | not measured | not measured |
| ff_low_hot | 0 pass | 1.508 pass | 0 pass | 21.56 pass | not measured | not measured | not measured | not measured | not measured | 216.7 | 0.7585 | not measured |
| ff_high_cold | 0 pass | 1.042 pass | 0 pass | 10.9 pass | 1.582 pass | 0 pass | 8.253 pass | 0 pass | 0 pass | 269.8 | 1.028 | 41.32 |
| ff_hot | 0 pass | 1.137 pass | 0 pass | 12.76 pass | 25.02 pass | 0 pass | 8.289 pass | 0.4273 pass | 0 pass | 267.1 | 1.21 | 478.6 |
| fs_cold | 0 pass | 1.849 pass | 0 pass | 53.13 pass | 1.326 pass | 0 pass | 8.456 pass | 0 pass | 0 pass | 189.3 | 0.6854 | 49.83 |
| sf_hot | 0 pass | 1.286 pass | 0 pass | 17.21 pass | 2.886 pass | 0 pass | 8.302 pass | 0.01311 pass | 0 pass | 262.4 | 1.119 | 116.4 |
| ff_hot_high_passives | 0 pass | 1.179 pass | 0 pass | 12.11 pass | 25.1 pass | 0 pass | 8.291 pass | 0.4233 pass | 0 pass | 255.6 | 1.236 | 471.2 |
| ss_cold_low_passives | 0 pass | 2.346 pass | 0 pass | 64.02 pass | 1.225 pass | 0 pass | 8.584 pass | 0.02394 pass | 0 pass | 192.4 | 0.6626 | 39.73 |

Every judged row that was measured is met. At ff_low_cold (ff, 1.62 V, -40 C) the measurement
refused the last read of both benches (edge 64 of the pattern, edge 47 of the powerdown bench), and
at ff_low_hot the last read of the powerdown bench: the solver crossed SAISO's or SAE's measured
crossing in an 18 ps step, over the 15 ps that the measurement accepts. ff_low_cold therefore has
no figures, and ff_low_hot has its pattern figures but none of the powerdown bench. The previous
run of this document (commit 11eca80, every pattern read resolved) refused the same last reads at
ff and 1.62 V, and the cause is not found yet (design notes, "The last read on a longer step at ff
and 1.62 V"). Both corners stay misses in this table.

The slowest access is 2.473 ns at ss_cold (limit 4 ns). The smallest split at SAE over the
pattern's resolved reads is 184.4 mV at ss_low_hot; over every read of both benches at ss_cold it
is 181.5 mV, in the powerdown bench (make resolved, design notes). Against an offset spec of
33.3 mV at ss_cold (make mc, 200 samples, commit b753148, amplifier 1) that is 5.5 times. The
largest power-down current is 25.1 uA at ff_hot with high passives (limit 30 uA).
vddp_release_mv above 200 mV at ff_hot and ff_hot_high_passives is the leakage-held VDDP of a long
power-down at 125 C, which the row wake_from_discharged exempts at ff_hot for that reason; the wake
rows still pass there.

Read power is a figure here, since its row holds at tt alone. The hold delays switch on VDDP with
every input, and at 1.98 V their cost shows: 1.229 mW at ss_high_hot against 1.088 mW in the run of
11eca80, and 1.21 mW at ff_hot against 1.149 mW. signoff sim judged the tt row at these corners as
well and ended with a miss at ss_high_hot, ff_hot and ff_hot_high_passives for that reason; the
table, which holds the rows to their own corners, does not.

## Which capacitances follow the capacitance corner

The estimated wire loads of the levels above the column pairs (the macro's control, data, output
and wordline-enable lines, the array's bitline and wordline wires, the replica's bitline) are
written as multiples of the kit's parameter sw_fox_cap, 1.19 with high passives, 0.81 with low and
1.0 otherwise. The column pairs' own capacitances are Magic's extraction of the drawn cells at the
kit's nominal values and stay fixed at every corner, as do the devices' junction and gate
capacitances outside what the kit's process corner models change. The passive crossings therefore
move the access time by the wires above the core alone: 1.179 ns at ff_hot with high passives
against 1.137 ns at ff_hot, and 2.346 ns at ss_cold with low passives against 2.473 ns at ss_cold
(the run above).

## Offset at the skew crossings

The offset bench (skewed amplifier, 40 fixed-seed samples, the column pair as extracted) at the two
skew crossings, run once each with `signoff sim characterise/crossings.toml offset --corner NAME
--samples 40` at commit c681955, whose offset bench still took a 10 ps step and wrote each load copy
on its own:

| Corner | Mean, mV | Sigma, mV | Spec, abs(mean) + 6.1 sigma, mV | SAE edge, ps | SAISO to SAE, ps |
|---|---|---|---|---|---|
| fs_high_hot (fs, 1.98 V, 125 C) | -23.46 | 2.41 | 38.2 | 82.8 | 134.6 |
| sf_low_cold (sf, 1.62 V, -40 C) | -18.62 | 2.31 | 32.7 | 144.2 | 192.2 |

Both are within the 60 mV stretch of the offset spec and the 80 mV limit.
