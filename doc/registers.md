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

| Address | Register | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | ID | 31:0 | id | RO | 0x5350_4C01 | block identity and version |
| 0x04 | CTRL | 0 | enable | RW | 0 | starts the sequence from OFF; clearing it returns to OFF from any state |
| | | 1 | relock | W1P | 0 | relock with the band held, from ACQUIRE or LOCKED; reads 0 |
| | | 2 | full_search | W1P | 0 | new band search from any enabled state; from FAIL it restarts at BIAS_WAIT; reads 0 |
| 0x08 | STATUS | 2:0 | state | RO | 0 | 0 OFF, 1 BIAS_WAIT, 2 SEARCH, 3 ACQUIRE, 4 LOCKED, 5 RELOCK, 6 FAIL |
| | | 3 | locked | RO | 0 | state is LOCKED |
| | | 4 | lol | W1C | 0 | sticky loss of lock, also set when an acquisition fails |
| | | 5 | cal_done | RO | 0 | set when ACQUIRE starts on a chosen band, cleared when a new search starts or the loop is disabled |
| | | 6 | fail | RO | 0 | state is FAIL |
| | | 9:8 | cause | RO | 0 | 1 no oscillation, 2 out of range, 3 no lock |
| 0x0C | BAND | 3:0 | band | RO | 8 | band driven to the ring |
| | | 6:4 | pump_code | RO | 0 | pump code driven to the slices (0 in OFF) |
| | | 11:8 | override_band | RW | 0 | band used when override is set |
| | | 12 | override | RW | 0 | skip the search and use override_band |
| 0x10 | TRIM_LOW | 4n+2:4n | trim[n] | RW | table | pump code for band n, n = 0 to 7 |
| 0x14 | TRIM_HIGH | 4n+2:4n | trim[n+8] | RW | table | pump code for band n + 8 |
| 0x18 | PUMP_WAIT | 9:0 | pump_wait | RW | 128 | reference cycles from `bias_en` before ACQUIRE may start |
| 0x1C | BIAS_WAIT | 7:0 | bias_wait | RW | 16 | reference cycles spent in BIAS_WAIT |
| 0x20 | COUNT | 6:0 | count | RO | 0 | reference cycles in the last window of 16 `div16` periods (32 at target, 127 on a time-out) |
| 0x24 | LOCK_TIME | 15:0 | lock_time | RO | 0 | reference cycles from the enable to the first LOCKED, saturating |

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
