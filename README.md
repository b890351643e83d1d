# sparrow-lock

sparrow-lock is the transmit clock IP of a forwarded-clock die-to-die link on SKY130 at 1.8 V. It is a
charge-pump ring PLL that multiplies a 75 to 100 MHz reference by eight to give four phases at 600 to
800 MHz. The loop-filter resistor is a switched capacitor clocked by the reference, and the pump current
comes from a switched-capacitor reference clocked by the same edge, so the loop bandwidth follows capacitor
ratios and the reference rather than a poly resistor.

```
               phi1, phi2 ───────────────────┐
         ┌─────┐                             ▼
 ref ──┬►│ NOC │ ref_d ┌─────┐ up, dn ┌──────────────┐ vctrl ┌────────────┐ 4 phases ┌─────────┐
       │ └─────┘ ─────►│ PFD ├───────►│ CP 1:2:4,UGB │──────►│ ring + DAC ├─────────►│ buffers ├─► clk0..clk270
       │          fb ─►│     │        │ SC filter    │       └─────▲──────┘          └────┬────┘
       │               └──┬──┘        └──────▲───────┘             │ band[3:0]            │ clk0
       │          lock_ok │           pump bias                    │                 ┌────▼─────┐
       └──► bias ─────────┼──────────────────┘                     │                 │ TSPC /8  ├─► fb
                          ▼                                        │                 │ TSPC /2  ├─► div16
                      controller (ref clock) ── band, trim, hold, loop_en, div_rstb ─┘  └──────────┘
```

## Results

Every figure below is from a schematic simulation in ngspice (no layout exists yet). The run that made each
figure is named by its bench, corner and the commit it ran on.

| Row | Figure | Limit | Run |
|---|---|---|---|
| lock, typical corner | 164 reference cycles held in lock | at least 32 | loop bench, tt, commit 4af9dd5 |
| lock, every corner | 157 (ss_hot) to 167 (ff_cold) cycles | at least 32 | loop bench, tt, ss_hot and ff_cold, commit 4af9dd5 |
| reference spur | -52.8 dBc worst (ff_cold), -57.0 at tt, -66.7 at ss_hot | at most -35 (stretch -45) | loop bench, three corners, commit 4af9dd5 |
| power at 800 MHz | 3.07 mW | at most 10 | loop bench, tt, commit 4af9dd5 |

The loop bench measures the ring, its gain and the pump current at the corner, picks the band nearest 800 MHz
and the `vctrl` that gives it, then runs 2 us of the whole transistor loop from that preset with the divider
released about 3 ns out of phase. At tt it runs on band 8 at 0.791 V, with a Kvco of 363 MHz/V and 59 and 57 uA
of pump current up and down, and settles to within 2% of the reference period in about 0.4 us. Its CPU time was
756 s at tt, 750 s at ss_hot and 836 s at ff_cold on one core each, and the sign-off run took 14.5 minutes of
wall time with the three corners side by side.

The runs for the findings of the design review are in `doc/review_runs.md`, the bring-up of the loop one
block at a time in `doc/loop_bringup.md`, and the review table in `doc/design_review.rst`.

The rows of the specification that are not met or not built yet are listed, with their reasons, in
`signoff/pending`.

## Running it

Both commands set up what they need (a Python environment from `requirements.txt`) on a fresh machine with
the EDA tools listed below.

```
make loop CORNER=tt     # netlist the cells and run the whole transistor loop; prints lock, spur and power
make test               # unit tests, then the sign-off run and the pending list
```

`make bench DECK=bench/NAME.sp CORNER=tt` runs one block bench at one corner in `build/runs/`.

## Tools

The project needs ngspice 45, xschem, the SKY130 PDK under `$PDK_ROOT` (sky130A) and `signoff`, the
project's sign-off command. `signoff run signoff/sparrow.toml` judges every row of the specification at the
typical, slow and fast corners. Only SIGNOFF PASS, the last line of its output, is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

Every Python package that the specification names and that the project uses so far (NumPy, SciPy) is served
from PyPI, pinned in `requirements.txt`. cocotb and Icarus are not used yet because the logic is not built.

## Database

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `spice/` | hand-written levels above the leaves: `charge_pump`, `divider`, `sparrow_core` |
| `bench/` | plain ngspice decks, one per block bench, and the behavioural loop |
| `bench/behavioural/` | behavioural models of each leaf, used only to bring the loop up one block at a time |
| `scripts/` | deck runner, loop bench and measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table and the failure notes |
| `tests/` | unit tests; `tests/cases/` holds inputs written here |
