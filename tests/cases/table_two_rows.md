| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Enable to the first valid code | at most 1 | 0.8991 | us | tt vin=0.9 | 0.8991 | 0.8991 | met on the schematic |
| Phase margin of the replica-feedback bias loop | at least 55 | 75.226 | deg | tt vin=1.5 | 75.226 | 90.146 | met on the schematic |
