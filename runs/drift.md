<!-- written by make drift (signoff run signoff/records/drift.toml) on 2026-12-25 -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 2 MHz range: threshold | at least 13, at most 25 | 13.452 | mV pp | ff_cold_high | 13.452 | 19.66 | met on the schematic |
| 20 MHz range: threshold | at least 13, at most 25 | 13.104 | mV pp | ff_nominal | 13.104 | 20.414 | met on the schematic |
| model against the transistor reading | at most 3 | 1.0504 | mV pp | tt_hot_nominal | 0.6662 | 1.0504 | met on the schematic (stretch) |

SIGNOFF PASS hiprim_drift_record: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
