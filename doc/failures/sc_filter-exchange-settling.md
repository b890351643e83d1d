# Filter: plate exchange too slow for the 1 ns phi2 at ss_hot

With the first drawn filter, the phi2 switches at their first sizes (lvt nfet 8 um, pfet 12 um) and Cp2 larger than Cp1 by the measured load, `sc_reset.sp` on the extracted netlist gave a worst residual of 4.6% at tt (1.2 V), 7.5% at ss_hot (0.9 V) and 2.7% at ff_cold (1.2 V).
At 0.6 V every corner stayed under 0.8%.

The waveforms show a settling tail, not a charge error.
At ss_hot and 0.9 V the step decays with a time constant of about 0.35 ns and is still falling when phi2 ends, while at tt and 0.9 V it has settled to within 0.1 mV.
Near mid-rail both halves of each transmission gate have little overdrive at 1.71 V, and the nfet loses its drive towards 1.2 V.

The phi2 switches (M5 to M8) are now twice as wide (16 and 24 um).
The phi1 switches keep their sizes, since they have the whole of phi1 to settle.
The wider switches added junction capacitance on vctrl, which was measured again and added to Cp2 - Cp1.
With the 113 fF load measured at that time, the worst residual fell to 0.64% at tt, 0.80% at ss_hot and 0.71% at ff_cold.
The pump's schematics then lost their wire-load estimates and the load fell to 77 fF at 0.9 V.
With Cp2 - Cp1 trimmed to it, the sign-off gives 1.40%, 1.05% and 1.74%, worst at 0.6 V where the load is largest.

Runs: `signoff sim signoff/sc_filter.toml sc_reset --corner CORNER -j 1`, logs `sim_CORNER1.log` (first sizes), `sim_CORNER2.log` (wider phi2 switches), `sim_CORNER3.log` (Cp split trimmed) and `sim_CORNER4.log` (77 fF load) in `build/runs/sc_filter_layout/`, waveforms in `wave/` and `wave_ss/`, working tree of 2026-12-21.
