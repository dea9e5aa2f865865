| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain at every corner, core extracted once drawn | at least 6 | 5.5 | dB | ss_cold_low | 5.5 | 8.9168 | missed on the schematic |
