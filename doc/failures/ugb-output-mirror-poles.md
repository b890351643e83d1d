# ugb: slow output mirrors in the class-AB buffer

The first class-AB cut fed both input pairs into two diode nodes, took most of their current away with fixed sinks and mirrored the remaining 3 to 8 uA into the output devices at 12:1. The diode nodes carried the whole gate of the output devices. With the lvt pfet output at L = 0.35 um the pmos node sat near 200 MHz, the loop had 43 to 58 deg of phase margin with 6 pF on vdump, and bench/ugb_track.sp at tt read 29 to 32 mV with ringing through the pulse.

A pmos follower now drives the output gate from the diode node, so the diode node sees only the follower's gate. The input pairs were made smaller (W = 8 um nmos, 16 um pmos), which halved the buffer's input capacitance to 34 fF, and the reservoir was raised to 8.5 pF. The phase margin is 57 to 70 deg at tt over the window.

A trim was needed at the top of the window. There only the nmos pair works, and its current reaches gp through two mirrors whose drains sit 0.3 to 0.5 V away from their diodes, so gp lost about a sixth and the offset reached -8 mV at 1.2 V. The first of the two mirrors is 1.2 times its diode, which brings the offset within 5 mV over 0.5 to 1.3 V at every corner.
