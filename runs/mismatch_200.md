# Mismatch, 200 samples

Written by make mismatch-200 from spec/table.md of signoff sim on commit eb2755d.
The drawn cells nbias_gen nsink_bank sink_boost are simulated from their extracted layouts, the other blocks from their schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sink output-to-output mismatch sigma, 2.5 uA range, 27 C | at most 1 | 0.68329 | % | tt, sigma of 200 samples | 0.68329 | 0.68329 | met on the schematic |
| Source output-to-output mismatch sigma, 2.5 uA range, 27 C | at most 1 | 0.4504 | % | tt, sigma of 200 samples | 0.4504 | 0.4504 | met on the schematic |
