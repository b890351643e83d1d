# Divider: qbi dip when reset is released on a clock edge

bench/divider_reset.sp at tt (2 GHz, eight release phases) showed that a release coinciding with a rising clock edge pulled the stage-1 qbi node down to 0.92 V. q stayed below 0.05 V, so no edge was counted, but the margin was small.
In reset, y is still precharged when clk rises, and the clock device and the y device pulled qbi down until y fell. The reset pull-up on qbi was weakening because rstb was rising at the same time.
An nfet gated by rstb was added in series with the stage-3 pull-down, so qbi has no discharge path in reset. The dip on the same bench is now 1.47 V.
