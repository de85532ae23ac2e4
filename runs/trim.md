<!-- written by make trim-record (signoff run signoff/records/trim.toml) on 2026-12-25 -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 2 MHz range: threshold at the corner's code, which must keep 8 and 40 mV pp apart | at least 8, at most 40 |  | mV pp |  |  |  | not measured |
| 20 MHz range: threshold at the corner's code, which must keep 8 and 40 mV pp apart | at least 8, at most 40 |  | mV pp |  |  |  | not measured |
| model against the transistor reading at CODE_NOMINAL | at most 3 | 0.6864 | mV pp | ff_test | 0.6431 | 0.6864 | met on the schematic (stretch) |

SIGNOFF FAIL hiprim_trim_record (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
