# Sink booster offset split

Written by make booster-offset on commit 47e2337: an operating point of the
sink_boost schematic at tt on the 25 uA range, with the kit's Pelgrom
coefficients, input-referred.

| Matched pair | Offset sigma (mV) |
|---|---|
| input pair | 0.389 |
| folding sinks | 0.578 |
| output mirror | 0.586 |
| total | 0.911 |
