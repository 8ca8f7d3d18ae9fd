| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bits read back wrong, typical corner | at most 0 | 0 | bits | ss_low_hot | 0 | 0 | met on the schematic |
| bits read back wrong | at most 0 | 0 | bits | ss_low_hot | 0 | 0 | met on the schematic |
| clock to data out | at most 4 | 2.7183 | ns | ss_low_hot
| clock to data out, typical corner | at most 2.5 | 2.7183 | ns | ss_low_hot | 2.7183 | 2.7183 | missed on the schematic (stretch) |
| read power at 100 MHz, typical corner | at most 1.2 | 0.52341 | mW | ss_low_hot | 0.52341 | 0.52341 | met on the schematic |
| smallest bitline split at SAE, tt | at least 0 | 401.25 | mV | ss_low_hot | 401.25 | 401.25 | met on the schematic |
| smallest bitline split at SAE, ss_cold | at least 0 | 401.25 | mV | ss_low_hot | 401.25 | 401.25 | met on the schematic |
| bits of Q that change during writes of opposite data after a read | at most 0 | 0 | bits | ss_low_hot | 0 | 0 | met on the schematic |
| SAISO rising ahead of SAE \| smallest over the reads | at least 0 | 31.416 | ps | ss_low_hot | 31.416 | 31.416 | met on the schematic |
