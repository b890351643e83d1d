# Loop bench probe hung on its operating point

On the extracted ring with the DAC diode at 5 units and the repaired buffers, the loop bench at ss_hot sat for
11 minutes in its first ring probe (band 4 at 0.855 V) before it was stopped. The probe starts from an
operating point with only p0 and p180 forced. Under the project's ngspice settings (`ngbehavior=hsa`) every
stepping method failed (dynamic and true gmin stepping, source stepping) and the transient's own operating
point never returned. The same deck without `ngbehavior=hsa` converged in a few seconds, as did tt and
ff_cold, so the point was marginal rather than missing.

More Newton iterations, `rshunt` of 1 TOhm, tighter `abstol` and `vntol`, a `.nodeset` in place of the `.ic`
and mid-supply values on p90 and p270 all still hung within 90 s. A `gmin` of 100 pS on every node brought
the operating point in, and the probe then ran in 13 CPU-s. The probe deck now sets it; 100 pS is far below
every conductance that sets a bias in the ring, the bias cell and the divider.
