# Mismatch, 200 samples

Written by make mismatch-200 from spec/table.md of signoff sim on commit 6efab55, schematic netlists.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sink output-to-output mismatch sigma, 2.5 uA range, 27 C | at most 1 | 0.4587 | % | tt, sigma of 200 samples | 0.4587 | 0.4587 | met on the schematic |
| Source output-to-output mismatch sigma, 2.5 uA range, 27 C | at most 1 | 0.38868 | % | tt, sigma of 200 samples | 0.38868 | 0.38868 | met on the schematic |
