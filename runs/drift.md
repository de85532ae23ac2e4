<!-- written by make drift (signoff run signoff/records/drift.toml) on 2026-12-25 -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 2 MHz range: threshold | at least 13, at most 25 | 14.874 | mV pp | ff_cold_high | 14.874 | 20.507 | met on the schematic |
| 20 MHz range: threshold | at least 13, at most 25 | 14.24 | mV pp | ff_cold_high | 14.24 | 21.063 | met on the schematic |
| model against the transistor reading | at most 3 | 0.7834 | mV pp | tt_hot_nominal | 0.6086 | 0.7834 | met on the schematic (stretch) |

SIGNOFF PASS hiprim_drift_record: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
