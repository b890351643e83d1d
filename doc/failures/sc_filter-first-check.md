# Filter layout: MIM spacing and an unjoined vmid track

The first complete drawing of `sc_filter` failed both checks.

- The m3 risers that reach the Cp top plates stopped 0.6 um below each capacitor's bottom plate, and the vint risers stopped 1.1 um below the first row of Cint.
  KLayout reported capm.2b_a (1.2 um from a bottom plate to other m3) three times and Magic reported capm.11 (1.34 um from a MIM to unrelated m3) 24 times.
  The top-plate risers now end 1.4 um below the bottom plate and go on in m4 through a via3, and the vint bar was lowered by 0.4 um so that its risers end 1.5 um below Cint.
- LVS found 14 nets against 13, because the vmid tracks of the nfet and pfet rows were joined by nothing (the other track nets meet in their capacitor risers).
  A short m3 riser at x = 34.2 um now joins them.

The next run was DRC clean in both decks and matched in LVS.

Runs: `signoff run signoff/sc_filter.toml --only drc,lvs` in `build/signoff/sc_filter/`, with `check1.log` in `build/runs/sc_filter_layout/` holding the passing run, working tree of 2026-12-21.
