# yolt__conb_1

## 4. Simulated figures

### 4.1 Corner tt_027C_1v80

Table 4.1.2 gives the time at which each output of value 1 reaches 90 % of the supply after power-up, in ps.

| output | conb_1 | sky130_fd_sc_hd__conb_1 |
| --- | ---: | ---: |
| HI | 1100.7 | 900.0 |

Table 4.1.3 gives the highest level of each output of value 0 during power-up, in mV.

| output | conb_1 | sky130_fd_sc_hd__conb_1 |
| --- | ---: | ---: |
| LO | 135.6 | 0.0 |

### 4.2 Corner ss_125C_1v80

Table 4.2.2 gives the time at which each output of value 1 reaches 90 % of the supply after power-up, in ps.

| output | conb_1 | sky130_fd_sc_hd__conb_1 |
| --- | ---: | ---: |
| HI | 1153.8 | 900.0 |
