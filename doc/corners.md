# Corners and crossings

One run of `make corners JOBS=3` in a fresh clone of commit bc2a640, on 2026-12-23, with the
column pairs simulated as extracted from their layout (capacitance only). It runs the pattern
bench, then the powerdown bench (power-down, retention and wake-up), at each corner below; the
extra corners are in characterise/crossings.toml, which includes the macro's configuration. The
later commits up to this document's change the offset bench only (its time step and how its load
copies are written), not these two benches. Every row of the macro's configuration that these
benches print is judged at every corner; the last three columns are figures without a limit.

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
| ss_cold | 0 pass | 2.509 pass | 0 pass | 64.33 pass | 1.226 pass | 0 pass | 8.584 pass | 0.01251 pass | 0 pass | 69.85 | 0.6598 | 39.18 |
| ss_low_hot | 0 pass | 2.372 pass | 0 pass | 67.74 pass | 1.758 pass | 0 pass | 8.601 pass | 0.01467 pass | 0 pass | 104.3 | 0.6974 | 70.42 |
| ss_high_cold | 0 pass | 1.585 pass | 0 pass | 35.51 pass | 1.441 pass | 0 pass | 8.341 pass | 0 pass | 0 pass | 179.5 | 1.013 | 38.67 |
| ss_high_hot | 0 pass | 1.687 pass | 0 pass | 41.99 pass | 2.316 pass | 0 pass | 8.419 pass | 0 pass | 0 pass | 169.3 | 1.097 | 78.8 |
| ff_low_cold | 0 pass | 1.555 pass | 0 pass | 21.83 pass | 1.189 pass | 0 pass | 8.35 pass | 0 pass | 0 pass | 104.5 | 0.6376 | 39.9 |
| ff_low_hot | 0 pass | 1.552 pass | 0 pass | 21.84 pass | 15.19 pass | 0 pass | 8.393 pass | 0.241 pass | 0 pass | 140.8 | 0.7285 | 338.7 |
| ff_high_cold | 0 pass | 1.091 pass | 0 pass | 11.76 pass | 1.581 pass | 0 pass | 8.253 pass | 0 pass | 0 pass | 268.1 | 0.9831 | 39.81 |
| ff_hot | 0 pass | 1.145 pass | 0 pass | 12.95 pass | 24.93 pass | 0 pass | 8.289 pass | 0.4325 pass | 0 pass | 171.2 | 1.167 | 485.1 |
| fs_cold | 0 pass | 1.935 pass | 0 pass | 53.98 pass | 1.326 pass | 0 pass | 8.456 pass | 0 pass | 0 pass | 114.8 | 0.6567 | 47.48 |
| sf_hot | 0 pass | 1.397 pass | 0 pass | 17.59 pass | 2.887 pass | 0 pass | 8.302 pass | 0.0164 pass | 0 pass | 267.4 | 1.074 | 116.5 |
| ff_hot_high_passives | 0 pass | 1.198 pass | 0 pass | 12.05 pass | 25.01 pass | 0 pass | 8.291 pass | 0.4188 pass | 0 pass | 153.8 | 1.19 | 477.4 |
| ss_cold_low_passives | 0 pass | 2.457 pass | 0 pass | 65.09 pass | 1.226 pass | 0 pass | 8.584 pass | 0.004498 pass | 0 pass | 54.8 | 0.6332 | 37.37 |

Every judged row is met at all twelve corners, and no block needed mending. The slowest access is
2.509 ns at ss_cold (limit 4 ns); the smallest split at SAE is 54.8 mV at ss_cold with low
passives, against an offset spec of 34.1 mV at ss_cold (make mc, 200 samples); the largest power-down current is
25.0 uA at ff_hot with high passives (limit 30 uA). vddp_release_mv above 200 mV at ff_low_hot,
ff_hot and ff_hot_high_passives is the leakage-held VDDP of a long power-down at 125 C, which the
row wake_from_discharged exempts at ff_hot for that reason; the wake rows still pass there.

## Which capacitances follow the capacitance corner

The estimated wire loads of the levels above the column pairs (the macro's control, data, output
and wordline-enable lines, the array's bitline and wordline wires, the replica's bitline) are
written as multiples of the kit's parameter sw_fox_cap, 1.19 with high passives, 0.81 with low and
1.0 otherwise. The column pairs' own capacitances are Magic's extraction of the drawn cells at the
kit's nominal values and stay fixed at every corner, as do the devices' junction and gate
capacitances outside what the kit's process corner models change. The passive crossings therefore
move the access time by the wires above the core alone: 1.198 ns at ff_hot with high passives
against 1.145 ns at ff_hot, and 2.457 ns at ss_cold with low passives against 2.509 ns at ss_cold.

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
