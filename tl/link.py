"""The link's fixed figures, shared by the model (tl/) and the benches (benches/lib.py takes them
from here): the symbol rate, the receiver's grid and its latency search.

| quantity                          | symbol  | name in code    | unit |
|-----------------------------------|---------|-----------------|------|
| unit interval (10.24 GBd)         | UI      | UI_S            | s    |
| receiver grid, samples a UI       | P       | POINTS_PER_UI   | 1    |
| latency searched by the receiver  | N_lat   | MAX_LATENCY_UI  | UI   |
"""

UI_S = 1.0 / 10.24e9                 # unit interval (s)
POINTS_PER_UI = 64                   # receiver grid (1.5 ps)
MAX_LATENCY_UI = 40                  # latency searched: pipeline plus channel delay (11 UI at tt)
