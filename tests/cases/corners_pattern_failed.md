| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bits read back wrong, typical corner | at most 0 |  | bits |  |  |  | not measured |
| bits read back wrong | at most 0 |  | bits |  |  |  | not measured |
| clock to data out | at most 4 |  | ns |  |  |  | not measured |
| clock to data out, typical corner | at most 2.5 |  | ns |  |  |  | not measured (stretch) |
| read power at 100 MHz, typical corner | at most 1.2 |  | mW |  |  |  | not measured |
| smallest bitline split at SAE, tt | at least 0 |  | mV |  |  |  | not measured |
| smallest bitline split at SAE, ss_cold | at least 0 |  | mV |  |  |  | not measured |
| bits of Q that change during writes of opposite data after a read | at most 0 |  | bits |  |  |  | not measured |
