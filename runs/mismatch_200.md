# Mismatch, 200 samples

Written by make mismatch-200 from spec/table.md of signoff sim on commit a4024ca.
The drawn cells nbias_gen nsink_bank sink_boost are simulated from their extracted layouts, the other blocks from their schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sink output-to-output mismatch sigma, 2.5 uA range, 27 C | at most 1 | 0.60233 | % | tt, sigma of 200 samples | 0.60233 | 0.60233 | met on the schematic |
| Source output-to-output mismatch sigma, 2.5 uA range, 27 C | at most 1 | 0.40807 | % | tt, sigma of 200 samples | 0.40807 | 0.40807 | met on the schematic |
