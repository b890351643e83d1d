# offset: the loop's fb edge is slower than the bench's

bench/offset.sp drives fb from a source with 100 ps edges through 200 Ohm. On one set of cells it read the static offset as +9 ps at tt, while the loop bench at tt on the same cells settled with fb 57 ps before ref_d, both read at vdd/2. In the loop fb comes from the divider's last stage with a 10 to 90% rise of about 275 ps, against 95 ps for ref_d. Read at 1.2 V instead of 0.9 V, the loop's fb lands 2 ps after ref_d, so the pfd's fb input acts near 1.2 V and a slow edge shows as about 60 ps of offset at mid-swing.

The offset that the loop bench reports is therefore mostly this edge and not charge. A stronger fb driver in the divider's last stage, or a buffer before the pfd, would remove it. The bench keeps its source-driven fb, which isolates the charge part.

The divider's last stage now drives fb through three tapered inverters (the last one sized as the `ref_d` driver),
and `bench/offset.sp` takes fb from a `tspc_div2`. Its 10 to 90% rise at the pfd is 99 ps at tt, 134 ps at ss_hot
and 74 ps at ff_cold, against 90, 122 and 67 ps for `ref_d` (`bench/offset.sp`, working tree of 2026-12-21).
