# Behavioural reference path loaded the reference

The first behavioural loop ran away: `vctrl` fell to -41 V in 400 ns and no `ref_d` edge was found. The
behavioural `nonoverlap` fed its delay lines straight from `ref`, and their 50 ohm inputs divided the bench's
200 ohm reference drive down to 0.36 V, below the threshold. The model now squares `ref` with a behavioural
source before the delay lines, and the loop locks in about 300 ns.
