| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current in power-down | at most 30 | 3.0103 | uA | ss_low_hot | 3.0103 | 3.0103 | met on the schematic |
| bits of all 16 words read back wrong after power-down and wake-up | at most 0 | 0 | bits | ss_low_hot | 0 | 0 | met on the schematic |
| power-down release to READY, WAKE = 0, PD released 2 ns after an edge | at most 20 | 8.6602 | ns | ss_low_hot | 8.6602 | 8.6602 | met on the schematic |
| largest bitline distance below VDD at READY | at most 20 | 0.0125 | mV | ss_low_hot | 0.0125 | 0.0125 | met on the schematic |
| bits of the first read after READY that are wrong (the word written on the power-down edge) | at most 0 | 0 | bits | ss_low_hot | 0 | 0 | met on the schematic |
| VDDP at power-down release; the wake rows hold only from a discharged periphery | at most 200 | 41.421 | mV | ss_low_hot | 41.421 | 41.421 | met on the schematic |
