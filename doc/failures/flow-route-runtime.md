# Flow: detailed route took 20 CPU-minutes

The first configuration (core utilisation 40%, placement density 0.6, no cell padding) routed clean but took 20.7 CPU-minutes and 12.2 minutes of wall time with two threads. The detailed router needed eight iterations (743 violations after the first, 936 CPU-s for the step), and pin access was computed twice, once by the global route step and again by the detailed router (97 and 89 s of wall time).

Two changes brought the run to 494 CPU-s and 316 s of wall time:
- Utilisation 30%, density 0.45 and a padding of two sites in global placement and one in detailed placement. The router is clean after four iterations.
- The detailed router takes `-no_pin_access` (through `DETAILED_ROUTE_ARGS`, with the stock arguments kept) and uses the access points that the global route step stored. On the same global route it gave the same violation counts in every iteration (603, 179, 198, 14, 0) as a run that computed them again.

The run is still over the 5 CPU-minutes and 4 minutes of wall time aimed at. Of the 494 CPU-s, pin access in the global route step takes about 150 and the detailed router about 200. Keeping 13 families of complex cells (a2111, a221, a32 and the like) and every _0 size out of synthesis cut the unique instances from 171 to 143 but not the pin access time (82 s of wall time against 76 to 91), and that run took 495 CPU-s, so it was not kept. Skipping the global route step's repair (`SKIP_INCREMENTAL_REPAIR`) saved nothing measurable (511 CPU-s) and cut the slow setup slack from 0.153 to 0.031 ns, so it was not kept.

The CPU time of the same run follows the load from other jobs on the machine. Three runs of the final configuration took 494, 569 and 718 CPU-s (316, 363 and 484 s of wall time) and gave the same layout and figures. Synthesis alone, on one thread, took 6.0 to 9.6 CPU-s across them.

## Pin access back in the detailed router

After the trim table was refitted (pump codes 4 and 5), the global route's antenna repair inserted a diode (`ANTENNA_1`) on `registers.duty_busy`. Its pins had no access points stored by the global route step, so the detailed router with `-no_pin_access` stopped with DRT-0218 ("Guide is not connected to design") and the flow bench gave no figure (`make test` on the working tree of commit a1df5c9). The detailed router computes pin access itself again. The run is clean (setup slack 0.089 and 1.314 ns at slow and fast, hold 0.129 and 0.144 ns, no DRC or antenna violation) and took 922 CPU-s and 551 s of wall time alone on the machine (`make flow`, same tree).
