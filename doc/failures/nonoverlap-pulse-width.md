# nonoverlap: phi2 pulse too wide

The first pulse delay had five stages, three of them pulled up by a pfet_01v8 W=0.42 L=1.
`bench/nonoverlap.sp` at tt gave a phi2 width of 1.95 ns against the 1 ns we aim for.
Each slow stage added about 0.6 ns, so the chain was cut to three stages (two slow ones) and the slow pfet length to 0.8 um.
The same bench then gave 0.98 ns at tt.
