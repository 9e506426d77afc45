| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| effective DC gain | at least 60 | 64.25 | dB | tt sample 2 | 64.25 | 70.1 | met on the schematic |
| largest \|INL\| over all codes | at most 0.5 | 0.173 | LSB | ss_cold sample 1 | 0.08 | 0.173 | met on the schematic |
| noise | at most 60 | 50.38 | nV/rtHz | ss_cold temp=85 | 48.2 | 50.38 | met on the schematic |
| gain_stretch | at least 74 | 64.25 | dB | tt sample 2 | 64.25 | 70.1 | missed on the schematic (stretch) |
| sfdr | at least 50 |  | dBc |  |  |  | not measured (stretch) |
| model_settling | at most 15 |  | % |  |  |  | not measured |
| largest on-resistance of a switch to VREFH | at most 17 | 15.31 | Ohm | ss_cold | 12.9 | 15.31 | met on the schematic |
