# yolt__inv_1

## 3. Simulated figures

### 3.1 Corner tt_027C_1v80

Table 3.1.2 gives delay and output slew at three points off both libraries' grids, in ps.

| arc and point | inv_1 | sky130_fd_sc_hd__inv_1 | sky130_fd_sc_hd__inv_1 Liberty (25.000000000 C) |
| --- | ---: | ---: | ---: |
| A to Y, 100.0 ps, 6.00 fF: delay, output rising | 114.5 | 106.8 | 90.1 |
| A to Y, 100.0 ps, 6.00 fF: delay, output falling | 68.3 | 63.2 | 63.3 |

Table 3.1.3 gives the internal energy of one rising and one falling output, in fJ: the energy drawn from the supplies less leakage and the load's C V^2, which Liberty holds as rise_power plus fall_power.

| point | inv_1 | sky130_fd_sc_hd__inv_1 | sky130_fd_sc_hd__inv_1 Liberty (25.000000000 C) |
| --- | ---: | ---: | ---: |
| A to Y, 100.0 ps, 6.00 fF | 6.27 | 5.85 | 5.32 |

Table 3.1.4 gives the leakage per input state, in pW, from every source at gmin 1e-15.

| state | inv_1 | sky130_fd_sc_hd__inv_1 | sky130_fd_sc_hd__inv_1 Liberty (25.000000000 C) |
| --- | ---: | ---: | ---: |
| `!A` | 0.240 | 0.240 | 0.196 |
| `A` | 2.71 | 2.71 | 10.46 |

### 3.2 Corner ss_125C_1v80

Table 3.2.4 gives the leakage per input state, in pW, from every source at gmin 1e-15.

| state | inv_1 | sky130_fd_sc_hd__inv_1 | sky130_fd_sc_hd__inv_1 Liberty |
| --- | ---: | ---: | ---: |
| `!A` | 35.40 | 34.59 |  |
| `A` | 30.29 | 29.70 |  |
