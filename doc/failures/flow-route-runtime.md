# Flow: detailed route took 20 CPU-minutes

The first configuration (core utilisation 40%, placement density 0.6, no cell padding) routed clean but took 20.7 CPU-minutes and 12.2 minutes of wall time with two threads. The detailed router needed eight iterations (743 violations after the first, 936 CPU-s for the step), and pin access was computed twice, once by the global route step and again by the detailed router (97 and 89 s of wall time).

Two changes brought the run to 494 CPU-s and 316 s of wall time:
- Utilisation 30%, density 0.45 and a padding of two sites in global placement and one in detailed placement. The router is clean after four iterations.
- The detailed router takes `-no_pin_access` (through `DETAILED_ROUTE_ARGS`, with the stock arguments kept) and uses the access points that the global route step stored. On the same global route it gave the same violation counts in every iteration (603, 179, 198, 14, 0) as a run that computed them again.

The run is still over the 5 CPU-minutes and 4 minutes of wall time aimed at. Of the 494 CPU-s, pin access in the global route step takes about 150 and the detailed router about 200. Keeping 13 families of complex cells (a2111, a221, a32 and the like) and every _0 size out of synthesis cut the unique instances from 171 to 143 but not the pin access time (82 s of wall time against 76 to 91), and that run took 495 CPU-s, so it was not kept. Skipping the global route step's repair (`SKIP_INCREMENTAL_REPAIR`) saved nothing measurable (511 CPU-s) and cut the slow setup slack from 0.153 to 0.031 ns, so it was not kept.

The CPU time of the same run follows the load from other jobs on the machine. Three runs of the final configuration took 494, 569 and 718 CPU-s (316, 363 and 484 s of wall time) and gave the same layout and figures. Synthesis alone, on one thread, took 6.0 to 9.6 CPU-s across them.

## Pin access back in the detailed router

After the trim table was refitted (pump codes 4 and 5), the global route's antenna repair inserted a diode (`ANTENNA_1`) on `registers.duty_busy`. Its pins had no access points stored by the global route step, so the detailed router with `-no_pin_access` stopped with DRT-0218 ("Guide is not connected to design") and the flow bench gave no figure (`make test` on the working tree of commit a1df5c9). The detailed router computes pin access itself again. The run is clean (setup slack 0.089 and 1.314 ns at slow and fast, hold 0.129 and 0.144 ns, no DRC or antenna violation) and took 922 CPU-s and 551 s of wall time alone on the machine (`make flow`, same tree).

## Stored access points reused where every pin has one

On the present RTL the global route's antenna repair finds no violation, but the repair after the first detailed route finds one and inserts a diode (`ANTENNA_1`). The detailed route step therefore computed pin access twice, and with the global route step's own pin access the flow computed it three times, at 160 to 210 CPU-s each.

A hook before the detailed route (`PRE_DETAIL_ROUTE_TCL`) checks that every pin on a signal net has a stored access point. If so, it adds `-no_pin_access` to the stock arguments. It also wraps `detailed_route`, so that the check is made again before the second route that follows an antenna repair. A pin without an access point, such as that of a diode inserted after the global route step's pin access, makes the router compute pin access itself, as before.

Both paths were run on the working tree of 2026-12-21:
- Present RTL, platform layer settings: the first route reused the stored access points and gave the same violation counts in every iteration (664, 214, 154, 21, 0) as the baseline. The diode inserted after it made the second route compute pin access again. The layout differs from the baseline's only in that second route (12 violations after its first iteration instead of 15), and every figure is unchanged.
- A scratch copy of the final configuration's global route, given an extra antenna repair at an 80% ratio margin in a separate session, which inserted 60 diodes without access points: the hook left the flag out, the router computed pin access and routed the block clean (0 violations after five iterations, no antenna violation).

## Allocator and met1 capacity

Pin access and the detailed router spend nearly half their time in `malloc` and `free`. With jemalloc preloaded (it is installed on this machine as a dependency of tmux), pin access of the same block took 117 CPU-s against 181 to 204 CPU-s with the C library's allocator, with the same access point counts. Runs with and without it gave the same database after every step, with the platform's layer settings and with the met1 setting below. The flow preloads it where `/usr/lib/x86_64-linux-gnu/libjemalloc.so.2` exists and prints the allocator it used.

The global route used 35% of met1's capacity and 3% of met3's, and the violations after the detailed router's first iteration were mostly on met1 (270 shorts and 169 spacing of 664). A hook before the global route (`PRE_GLOBAL_ROUTE_TCL`) sets the met1 adjustment to 0.6 instead of the platform's 0.2. The routed block then has 19.1 mm of met1 and 5.6 mm of met3 instead of 23.6 mm and 1.4 mm, and the first iteration ends with 504 violations (150 met1 shorts). The router still needs four iterations, and the first route's CPU time did not change (221 against 222 CPU-s at the same load). On this RTL no antenna violation is left after the first route, so no diode and no second pin access are needed. That is a property of this layout, not of the setting. A later RTL may need a diode again, which costs one pin access (90 to 170 CPU-s).

The figures moved with the new global route, whose parasitics lead the global route step's repair to different cells. Setup slack at slow rose from 0.0893 to 0.2692 ns and at fast fell from 1.3142 to 1.3135 ns. Hold slack fell from 0.1287 to 0.1025 ns at slow and from 0.1435 to 0.1406 ns at fast. The cell area rose by 41 um2 to 17024 um2, still 38% of the core.

| Run | Setup slow / fast (ns) | Hold slow / fast (ns) | Cell area, utilisation | DRC, antenna | CPU-s | Wall (s) | Load |
|---|---|---|---|---|---|---|---|
| baseline | 0.0893 / 1.3142 | 0.1287 / 0.1435 | 16983 um2, 38% | 0, 0 | 1046 | 727 | 6 to 10 |
| access points reused | 0.0893 / 1.3142 | 0.1287 / 0.1435 | 16983 um2, 38% | 0, 0 | 739 | 461 | 5 |
| and jemalloc | 0.0893 / 1.3142 | 0.1287 / 0.1435 | 16983 um2, 38% | 0, 0 | 649 | 445 | 4 |
| and met1 at 0.6 | 0.2692 / 1.3135 | 0.1025 / 0.1406 | 17024 um2, 38% | 0, 0 | 367 | 249 | 3 to 5 |
| baseline, again | 0.0893 / 1.3142 | 0.1287 / 0.1435 | 16983 um2, 38% | 0, 0 | 1021 | 624 | 4 to 6 |
| final, right after it | 0.2692 / 1.3135 | 0.1025 / 0.1406 | 17024 um2, 38% | 0, 0 | 426 | 293 | 3 to 5 |
| final, again | 0.2692 / 1.3135 | 0.1025 / 0.1406 | 17024 um2, 38% | 0, 0 | 404 | 275 | 2 to 4 |

These are runs of the flow bench on the working tree of 2026-12-21 (`signoff sim signoff/sparrow.toml flow -j 1`, and `tclsh flow/sparrow_ctrl.tcl` on a copy of the committed flow for the second baseline), made one after another while other jobs shared the machine. The three final runs gave the same database after every step. The second baseline and the final run after it compare closely. In them the global route step went from 257 to 129 CPU-s and the detailed route step from 648 to 188 CPU-s.

Two things did not help:
- Pin access alone took 204, 194 and 202 CPU-s with two threads, two threads with `OMP_WAIT_POLICY=PASSIVE`, and one thread. It is compute-bound, and the thread count only sets its wall time.
- A second antenna repair at the end of the global route step with a 20% ratio margin, meant to insert the diode while that step's pin access could still cover it, found no violation.
