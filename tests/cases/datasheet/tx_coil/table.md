| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Self-resonant frequency of each drawn pad coil with its own capacitance (its extracted netlist) | at least 30 | 34.16 | GHz | ss | 34.16 | 34.25 | met |
