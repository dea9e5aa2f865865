| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim step at the differential output | at most 1.5 | 1.19 | mV | tt | 1.11 | 1.19 | met on the schematic |
