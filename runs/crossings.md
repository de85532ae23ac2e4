<!-- written by make crossings (signoff run signoff/records/crossings.toml) on 2026-12-25 -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 2 MHz range: threshold, the design window | at least 13, at most 25 | 14.013 | mV pp | ff_cold_high_bcs_ibias_0.9 | 14.013 | 23.799 | met on the schematic |
| 20 MHz range: threshold, the design window | at least 13, at most 25 | 13.171 | mV pp | ff_cold_high_bcs_ibias_0.9 | 13.171 | 24.409 | met on the schematic |
| difference of the two ranges' thresholds over their mean | at most 10 | 6.196 | % | ff_cold_high_bcs_ibias_0.9 | 0.057 | 6.196 | met on the schematic |
| 2 MHz range: FLAG edges after the first rise during the ramp | at most 0 | 0 |  | ss_hot_low | 0 | 0 | met on the schematic |
| 20 MHz range: FLAG edges after the first rise during the ramp | at most 0 | 0 |  | ss_hot_low | 0 | 0 | met on the schematic |
| 2 MHz range: FLAG set time at 40 mV pp | at most 5 | 1.8705 | us | ff_hot_low_ibias_1.1 | 0.77308 | 1.8705 | met on the schematic |
| 2 MHz range: FLAG stays low at 8 mV pp | at least 10 | 10.5 | us | ss_hot_low | 10.5 | 10.5 | met on the schematic |
| 20 MHz range: FLAG set time at 40 mV pp | at most 1 | 0.34522 | us | ff_hot_low_ibias_1.1 | 0.14312 | 0.34522 | met on the schematic |
| 20 MHz range: FLAG stays low at 8 mV pp | at least 2 | 2.1 | us | ss_hot_low | 2.1 | 2.1 | met on the schematic |
| start-up to ready | at most 50 | 20.902 | us | ff_hot_low | 8.0192 | 20.902 | met on the schematic |
| quiet rail: FLAG stays low after power-up | at least 60 | 61 | us | ss_hot_low | 61 | 61 | met on the schematic |
| time from the start of the supply ramp until HOLD falls after power-up | at least 7, at most 22 | 8.0192 | us | ss_hot_low | 8.0192 | 20.902 | met on the schematic |
| IBIAS open: time until FLAG first rises after power-up | at most 61 | 12.999 | us | tt_ibias_0 | 12.999 | 12.999 | met on the schematic |

SIGNOFF PASS hiprim_crossings_record: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
