# Controller registers

The controller (`sparrow_ctrl`) is reached through a small synchronous bus in the reference domain. A transfer takes two reference cycles, with `psel` in the first and `psel` and `penable` in the second, as on APB. Writes take effect on the rising edge that ends the second cycle. `pready` is always high, so there are no wait states, and `prdata` reads zero whenever the block is not selected for a read. Registers are 32 bits wide at word addresses. Unused bits and unmapped addresses read zero and ignore writes.

## Bus ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `clk` | in | 1 | the reference, 75 to 100 MHz |
| `rst_n` | in | 1 | asynchronous reset, active low, released synchronously to `clk` |
| `psel`, `penable`, `pwrite` | in | 1 each | transfer control |
| `paddr` | in | 8 | byte address |
| `pwdata` | in | 32 | write data |
| `prdata` | out | 32 | read data |
| `pready` | out | 1 | tied high |

## Register map

The map (address, field, access, reset value and meaning) is in the README, under Registers.

W1P bits act for one cycle when written with 1. The trim reset values come from `rtl/trim_table.svh`, which `model/trim.py` generates from the block figures of the three corners so that each band's loop bandwidth sits near 5.5 MHz where the search can end on it.

## Sequence

After `enable` the controller turns on `bias_en`, parks `vctrl` and `vint` at `vmid` with `hold`, and releases the divider. BIAS_WAIT lasts `bias_wait` cycles and must see at least one `div16` edge, otherwise the state goes to FAIL with cause 1. SEARCH then measures four bands by successive approximation and one neighbouring band, and keeps the band whose count is nearer 32. When that count is more than 3 from 32 the state goes to FAIL with cause 2.

ACQUIRE starts only when `pump_wait` cycles have passed since `bias_en` rose, because the pump reference is still settling before then. On entry the divider is held in reset for one cycle. `div_rstb` is released on a rising reference edge and `loop_en` rises on the falling edge of the same cycle, after the divider's first fb edge and half a period from `ref_d`, so that neither can start a pump pulse that lasts a whole period. The loop is declared LOCKED after 32 consecutive cycles of `lock_ok` with the last window count at 32 +-1. In LOCKED the windows keep running, and a loss of lock (`lock_ok` low in 4 of the last 8 cycles, or a window 2 or more counts off) moves to RELOCK, which keeps the band and the filter charge and goes back to ACQUIRE.

An acquisition that has not locked after four windows, or that sees a window time out, sets `lol` and starts a full search. The third failed acquisition in a row ends in FAIL with cause 3.

## Use from software

Note that the wait registers count reference cycles, so software must scale them to the reference in use:

- `PUMP_WAIT` = ceil(1.28 us x fref), which is 128 at 100 MHz and 96 at 75 MHz. The slowest measured settling of the pump reference is 1.04 us.
- `BIAS_WAIT` stays at 16 for either reference.

A cold start writes `PUMP_WAIT` and then `CTRL` = 1, and polls `STATUS` until `locked` or `fail` is set, with a time-out in polls. The band, count and lock time are then read from `BAND`, `COUNT` and `LOCK_TIME`. A relock with the band held is `CTRL` = 0b011 and a full search is `CTRL` = 0b101, since `enable` must stay set. `lol` is cleared by writing `STATUS` = 0x10. Writing `CTRL` = 0 disables the loop and clears FAIL, the cause and `cal_done`.
