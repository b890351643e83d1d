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

The duty-cycle monitor's analog cell is reached through two more ports.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `duty_high` | in | 2 | comparator outputs, bit 0 `high0` (pair 0/180) and bit 1 `high90` (pair 90/270) |
| `duty_en` | out | 1 | powers the monitor, high for the 512 cycles of a measurement |

## Register map

The map (address, field, access, reset value and meaning) is in the README, under Registers.

W1P bits act for one cycle when written with 1. The trim reset values come from `rtl/trim_table.svh`, which `model/trim.py` generates from the block figures and each band's own lock slopes at the three corners: each band the search can end on takes the code that meets 4 to 7 MHz and 50 deg at 50, 40 and 60% reference high time wherever it is reached, the one nearest 5.5 MHz among them, or the nearest to 5.5 MHz where none does.

## Sequence

After `enable` the controller turns on `bias_en`, parks `vctrl` and `vint` at `vmid` with `hold`, and releases the divider. BIAS_WAIT lasts `bias_wait` cycles and must see at least one `div16` edge, otherwise the state goes to FAIL with cause 1. SEARCH then measures four bands by successive approximation and one neighbouring band, and keeps the band whose count is nearer 32. When that count is more than 3 from 32 the state goes to FAIL with cause 2.

ACQUIRE starts only when `pump_wait` cycles have passed since `bias_en` rose, because the pump reference is still settling before then. On entry the divider is held in reset for one cycle. `div_rstb` is released on a rising reference edge and `loop_en` rises on the falling edge of the same cycle, after the divider's first fb edge and half a period from `ref_d`, so that neither can start a pump pulse that lasts a whole period. The loop is declared LOCKED after 32 consecutive cycles of `lock_ok` with the last window count at 32 +-1. In LOCKED the windows keep running, and a loss of lock (`lock_ok` low in 4 of the last 8 cycles, or a window 2 or more counts off) moves to RELOCK, which keeps the band and the filter charge and goes back to ACQUIRE.

An acquisition that has not locked after four windows, or that sees a window time out, sets `lol` and starts a full search. The third failed acquisition in a row ends in FAIL with cause 3.

## Duty-cycle monitor

The monitor averages each output phase with an RC low-pass and compares the averages of clk0 and clk180, and of clk90 and clk270, once every reference cycle. Its comparator outputs are launched just after a rising reference edge and held for the cycle, and they enter the register block through `sync2`, like any other asynchronous input.

Writing `DUTY` = 1 raises `duty_en` and `busy`. The first 256 cycles let the averages settle and count nothing. In the next 256 cycles each pair's field of `DUTY_COUNT` counts the cycles in which its synchronised comparator was high. `duty_en` then falls, `busy` clears and `done` is set. A count of 128 means the pair is balanced within the comparator's noise, and 256 or 0 means the first phase of the pair is high for more or less than half of the period, beyond the monitor's resolution.

- `start` is ignored while the loop is disabled, and clearing `enable` ends a measurement and clears `busy`, `done` and `duty_en`. `DUTY_COUNT` keeps its last counts until the next start.
- A start during a measurement restarts it and clears both counts.
- A decision launched in cycle k is added at the edge of cycle k + 3, so the counted window holds the decisions of cycles 254 to 509 after `duty_en` rose. The settling wait absorbs this latency.

## Use from software

Note that the wait registers count reference cycles, so software must scale them to the reference in use:

- `PUMP_WAIT` = ceil(1.28 us x fref), which is 128 at 100 MHz and 96 at 75 MHz. The slowest measured settling of the pump reference is 1.04 us.
- `BIAS_WAIT` stays at 16 for either reference.

A cold start writes `PUMP_WAIT` and then `CTRL` = 1, and polls `STATUS` until `locked` or `fail` is set, with a time-out in polls. The band, count and lock time are then read from `BAND`, `COUNT` and `LOCK_TIME`. A relock with the band held is `CTRL` = 0b011 and a full search is `CTRL` = 0b101, since `enable` must stay set. `lol` is cleared by writing `STATUS` = 0x10. Writing `CTRL` = 0 disables the loop and clears FAIL, the cause and `cal_done`.

## Bring-up library

The C library in `sw/` (`sparrow.h`, `sparrow.c`) does these steps for the host. It is C99, allocates nothing and keeps its state in a `sparrow_t` that the host owns. The host gives three callbacks and a context pointer: a read and a write of a 32-bit word at a byte address, and a wait of a number of reference cycles. Every time-out in the library is a count of polls derived from the reference, never a clock reading. A callback returns 0 on success, and any other value ends the call with `SPARROW_ERR_BUS`.

| Call | Bus traffic | Returns |
|---|---|---|
| `sparrow_init(sparrow, bus)` | none | checks that no callback is null |
| `sparrow_enable(sparrow, fref_hz)` | reads `ID` and `CTRL`, writes `CTRL` = 0 if the loop was enabled, then `PUMP_WAIT` and `CTRL` = 1 | refuses a reference outside 75 to 100 MHz before any access |
| `sparrow_status(sparrow, status)` | reads `STATUS`, `BAND`, `COUNT`, `LOCK_TIME` | state, flags, cause, band, pump code, count, lock time in cycles and ns |
| `sparrow_wait_lock(sparrow, timeout_us, status)` | reads `STATUS` every 8 cycles, ceil(timeout x fref / 8) waits in all | `SPARROW_OK` on lock, one code for each cause of FAIL, or a time-out |
| `sparrow_relock(sparrow, full_search)` | reads `STATUS`, writes `CTRL` = 0b011 or 0b101 | band held only from ACQUIRE or LOCKED, full search from any enabled state |
| `sparrow_duty(sparrow, duty)` | reads `STATUS`, writes `DUTY` = 1, waits 512 cycles, polls `DUTY` at most 32 times, reads `DUTY_COUNT` and `STATUS` | both counts, refused without lock |
| `sparrow_disable(sparrow)` | writes `CTRL` = 0 | |
| `sparrow_error_string(code)` | none | a short text for each code |

| Code | Value | Meaning |
|---|---|---|
| `SPARROW_OK` | 0 | |
| `SPARROW_ERR_NULL` | -1 | null handle, callback or result pointer |
| `SPARROW_ERR_FREF` | -2 | reference outside 75 to 100 MHz |
| `SPARROW_ERR_IDENTITY` | -3 | `ID` is not 0x5350_4C01 |
| `SPARROW_ERR_BUS` | -4 | a callback failed |
| `SPARROW_ERR_REGISTER` | -5 | `STATUS` flags that disagree with the state, or a duty count above 256 |
| `SPARROW_ERR_NOT_ENABLED` | -6 | the call needs `sparrow_enable` first |
| `SPARROW_ERR_STATE` | -7 | a relock that the state would ignore |
| `SPARROW_ERR_TIMEOUT` | -8 | neither lock nor FAIL within the time-out |
| `SPARROW_ERR_NO_OSCILLATION` | -9 | FAIL with cause 1 |
| `SPARROW_ERR_OUT_OF_RANGE` | -10 | FAIL with cause 2 |
| `SPARROW_ERR_NO_LOCK` | -11 | FAIL with cause 3 |
| `SPARROW_ERR_NOT_LOCKED` | -12 | a duty measurement without lock, or lock lost during it |
| `SPARROW_ERR_DUTY_TIMEOUT` | -13 | `done` not seen within the polls |

`make bringup FREF=75` (or 100) builds the library and runs it against the controller's RTL in Icarus with the phase-domain model of `model/measured/tt.json` as the analog side. It prints every bus access with its reference cycle from the reset release, the code of each call, the lock time from `LOCK_TIME` (enable to LOCKED) and the model's lock time (reset release to the later of the lock flag and the phase error settling within 2% of Tref). Any code other than `SPARROW_OK` fails it.
