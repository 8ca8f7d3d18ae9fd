# Corners and crossings

One run of `make corners JOBS=3` in a fresh clone of commit 11eca80, on 2026-12-24, with the
column pairs simulated as extracted from their layout (capacitance only). It runs the pattern
bench, then the powerdown bench (power-down, retention and wake-up), at each corner below; the
extra corners are in characterise/crossings.toml, which includes the macro's configuration. Every
row of the macro's configuration that these benches print is judged at every corner; the last
three columns are figures without a limit. Every read that the two benches measure runs on a
solver step held near 9 ps, and a read whose step across a measured crossing exceeds 15 ps is
refused rather than measured.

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
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | at most 0 | at most 4 | at most 0 | at least 0 | at most 30 | at most 0 | at most 20 | at most 20 | at most 0 | figure only | figure only | figure only |
| ss_cold | 0 pass | 2.468 pass | 0 pass | 63.34 pass | 1.225 pass | 0 pass | 8.584 pass | 0.01038 pass | 0 pass | 183.5 | 0.6586 | 40.54 |
| ss_low_hot | 0 pass | 2.253 pass | 0 pass | 67.28 pass | 1.756 pass | 0 pass | 8.601 pass | 0.01522 pass | 0 pass | 183.5 | 0.7026 | 72.11 |
| ss_high_cold | 0 pass | 1.517 pass | 0 pass | 35.27 pass | 1.441 pass | 0 pass | 8.344 pass | 8.161e-05 pass | 0 pass | 245.2 | 1.015 | 39.78 |
| ss_high_hot | 0 pass | 1.596 pass | 0 pass | 41.63 pass | 2.314 pass | 0 pass | 8.419 pass | 0 pass | 0 pass | 228.9 | 1.088 | 80.24 |
| ff_low_cold | not measured | not measured | not measured | not measured | not measured | not measured | not measured | not measured | not measured | not measured | not measured | not measured |
| ff_low_hot | not measured | not measured | not measured | not measured | 15.22 pass | 0 pass | 8.393 pass | 0.2387 pass | 0 pass | not measured | not measured | 336 |
| ff_high_cold | 0 pass | 1.043 pass | 0 pass | 10.88 pass | 1.58 pass | 0 pass | 8.253 pass | 0 pass | 0 pass | 270.9 | 0.9896 | 41.09 |
| ff_hot | 0 pass | 1.136 pass | 0 pass | 12.72 pass | 24.97 pass | 0 pass | 8.289 pass | 0.4324 pass | 0 pass | 268.8 | 1.149 | 482.8 |
| fs_cold | 0 pass | 1.843 pass | 0 pass | 53.04 pass | 1.326 pass | 0 pass | 8.456 pass | 0 pass | 0 pass | 188.9 | 0.6629 | 49.62 |
| sf_hot | 0 pass | 1.288 pass | 0 pass | 17.16 pass | 2.886 pass | 0 pass | 8.302 pass | 0.0137 pass | 0 pass | 262.8 | 1.07 | 116.6 |
| ff_hot_high_passives | 0 pass | 1.18 pass | 0 pass | 12.11 pass | 25.05 pass | 0 pass | 8.291 pass | 0.4181 pass | 0 pass | 256.7 | 1.177 | 474.7 |
| ss_cold_low_passives | 0 pass | 2.345 pass | 0 pass | 64.29 pass | 1.225 pass | 0 pass | 8.584 pass | 0.008283 pass | 0 pass | 193 | 0.6414 | 38.82 |

Every judged row that was measured is met, at ten of the twelve corners in full. At ff_low_cold
and ff_low_hot (ff, 1.62 V) the measurement refused the last read of the pattern bench (edge 64),
and at ff_low_cold also the last read of the powerdown bench (edge 47): the solver crossed SAISO's
half-VDD point in an 18 ps step. Every earlier read of the same run took a median step of 9.4 ps
over its sense window, and the last read 16.8 ps, so these two corners have no figures from those
benches; ff_low_hot's powerdown figures stand. The cause is not found yet (design notes, "The last
read on a longer step at ff and 1.62 V"), and the two corners stay as misses in this table.

The slowest access is 2.468 ns at ss_cold (limit 4 ns). The smallest split at SAE is 183.5 mV, at
ss_cold and at ss_low_hot, against an offset spec of 33.3 mV at ss_cold (make mc, 200 samples,
commit b753148, amplifier 1). The largest power-down current is 25.05 uA at ff_hot with high
passives (limit 30 uA). vddp_release_mv above 200 mV at ff_low_hot, ff_hot and
ff_hot_high_passives is the leakage-held VDDP of a long power-down at 125 C, which the row
wake_from_discharged exempts at ff_hot for that reason; the wake rows still pass there. The
previous run of this document (commit 7b4b36e) gave a smallest split of 62.7 mV and an access time
of 2.505 ns, both from reads that the solver crossed in two or three steps (design notes, "Split
and access time judged on an unresolved read").

## Which capacitances follow the capacitance corner

The estimated wire loads of the levels above the column pairs (the macro's control, data, output
and wordline-enable lines, the array's bitline and wordline wires, the replica's bitline) are
written as multiples of the kit's parameter sw_fox_cap, 1.19 with high passives, 0.81 with low and
1.0 otherwise. The column pairs' own capacitances are Magic's extraction of the drawn cells at the
kit's nominal values and stay fixed at every corner, as do the devices' junction and gate
capacitances outside what the kit's process corner models change. The passive crossings therefore
move the access time by the wires above the core alone: 1.18 ns at ff_hot with high passives
against 1.136 ns at ff_hot, and 2.345 ns at ss_cold with low passives against 2.468 ns at ss_cold.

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
