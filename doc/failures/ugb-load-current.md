# ugb: output current of the single stage

bench/ugb.sp at tt loads the buffer with a DC current at 0.9 V. At 30 uA the output moved by about 100 mV, and at 60 uA it lost regulation completely (1.3 V error), because a single stage can deliver at most the sum of its two 30 uA tails, and only one tail near either end of the window. The 0.4 pF reservoir on the output holds vdump within 81 mV of vctrl for a lone 0.5 ns up pulse at code 5 (bench/cp_transient.sp, tt), but long single-sided pumping during acquisition still pulls vdump away from vctrl. The buffer was redesigned with class-AB output mirrors that carry over 100 uA each way, described in the note on the buffer's output mirror poles.
